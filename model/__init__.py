from . import comparator, divider, threshold  # noqa: F401
