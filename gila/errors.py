class GilaError(Exception):
    """An error that the user can act on; printed without a traceback."""
