from kadri.errors import KadriError


def make(block, where):
    raise KadriError("the lef view is not built yet")
