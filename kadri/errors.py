class KadriError(Exception):
    """An error the command line reports as one message and a non-zero exit."""
