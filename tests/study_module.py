# ---------------------------------------------------------------------------
# study_module.py : a study's command loaded as a module
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    """The module of a study file, under a name of its own."""
    found  = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module
