from pathlib import Path


def default_models():
    """The committed ecsm/ beside the package, wherever the command is run from."""
    return Path(__file__).resolve().parent.parent.parent / "ecsm"
