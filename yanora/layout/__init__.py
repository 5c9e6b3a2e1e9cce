import importlib


# The area module is loaded on first use only, so that python -m yanora.layout.area finds it not yet imported.
def __getattr__(name):
    if name == "area":
        return importlib.import_module(f"{__name__}.area")
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
