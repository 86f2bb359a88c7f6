import re
from pathlib import Path

import pytest

from unripple.blocks import adder as block

ROOT = Path(__file__).resolve().parents[1]
WIDTH = block.BENCH_WIDTH


def first_zero(s0):
    return next((bit for bit in range(WIDTH) if not s0 >> bit & 1), None)


def test_committed_deck_is_the_generated_one():
    committed = (ROOT / block.BENCH).read_text()
    generated = block.bench_deck()
    print(f"{block.BENCH}: {len(committed.splitlines())} lines committed, {len(generated.splitlines())} generated")
    assert committed == generated, f"run unripple block --bench {block.BENCH} and commit the deck"


def test_command_writes_the_deck(tmp_path, capsys):
    path = tmp_path / "addone_block.sp"
    assert block.main(["--bench", str(path)]) == 0
    print(capsys.readouterr().out)
    assert path.read_text() == block.bench_deck()
    assert [file.name for file in tmp_path.iterdir()] == ["addone_block.sp"]


def test_vectors_hold_every_carry_select_case():
    vectors = block.bench_vectors()
    toggles = {}
    for before, after in zip(vectors, vectors[1:]):
        if before[:2] == after[:2] and before[2] != after[2]:
            s0 = (after[0] + after[1]) % (1 << WIDTH)
            toggles.setdefault(first_zero(s0), set()).add((before[2], after[2]))
    print("C toggles by the first zero of S0:", toggles)

    # C toggles while S0 is all ones and while its first zero is at each bit
    assert set(toggles) == {None, *range(WIDTH)}

    # C rises and falls while S0 is all ones, so the carry delay is read both ways
    assert toggles[None] == {(0, 1), (1, 0)}


def test_deck_checks_every_vector_and_times_both_carry_edges():
    vectors = block.bench_vectors()
    deck = block.bench_deck()
    checks = re.search(r"(?m)^compose check_ps values (.*)$", deck)[1].split()
    starts = re.search(r"(?m)^compose carry_from_ps values (.*)$", deck)[1].split()
    print(f"{len(vectors)} vectors, {len(checks)} checks, carry timed from {starts} ps")
    assert 0 < len(vectors) <= 64
    assert len(checks) == len(vectors)
    ones = [n for n in range(1, len(vectors)) if vectors[n][:2] == vectors[n - 1][:2]
            and vectors[n][2] != vectors[n - 1][2] and first_zero(sum(vectors[n][:2]) % (1 << WIDTH)) is None]
    assert [int(start) // block.BENCH_PERIOD_PS for start in starts] == ones


def test_bench_without_a_carry_edge_is_refused():
    with pytest.raises(block.BlockError, match="no change of ci alone"):
        block.bench_deck(vectors=[(1, 2, 0), (3, 4, 1)])
