class BenchError(RuntimeError):
    """A bench that cannot produce its figure."""
