"""Characterise"""

from ..layout import draw


def run():
    from .pool import start
    return start
