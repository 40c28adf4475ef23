from kadri.errors import KadriError


def make(block, where):
    raise KadriError("the veriloga view is not built yet")
