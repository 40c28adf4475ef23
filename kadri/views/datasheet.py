from kadri.errors import KadriError


def make(block, where):
    raise KadriError("the datasheet view is not built yet")
