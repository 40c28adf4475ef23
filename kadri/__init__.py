"""Matched analog layout primitives for open PDKs."""

from kadri.errors import KadriError

__version__ = "0.1.0"

__all__ = ["KadriError", "pair", "mirror", "bjt_array"]


def pair(*args, **kwargs):
    from kadri.prims.pair import pair as build
    return build(*args, **kwargs)


def mirror(*args, **kwargs):
    from kadri.prims.mirror import mirror as build
    return build(*args, **kwargs)


def bjt_array(*args, **kwargs):
    from kadri.prims.bjt_array import bjt_array as build
    return build(*args, **kwargs)
