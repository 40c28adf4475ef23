from kadri.errors import KadriError


def make(block, where):
    raise KadriError("the symbol view is not built yet")
