"""A Ctrl-C that lands while a cell's device width is worked out, run as python -m tests.cases.ctrl_c_in_width"""

import dataclasses
import signal
import sys

from unripple import cell as cells


class Interrupting(float):
    """A size whose product with a number raises SIGINT in its own process, as a Ctrl-C there would"""

    def __rmul__(self, other):
        signal.raise_signal(signal.SIGINT)
        return float(self) * other


if __name__ == "__main__":
    buffer = cells.load("unripple_buf_2")
    sizes = dict(buffer.sizes, wn=Interrupting(buffer.sizes["wn"]))
    device = next(d for d in buffer.devices if d.w == "2 * wn")
    try:
        dataclasses.replace(buffer, sizes=sizes).width_of(device)
    except KeyboardInterrupt:
        print("interrupted", file=sys.stderr, flush=True)
        sys.exit(130)
    sys.exit(1)
