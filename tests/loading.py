import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


# scripts of the project are loaded from their files, since they are not packages
def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# a parameter file with the lines of one name left out
def without(text, name):
    return "".join(row + "\n" for row in text.splitlines() if not row.startswith(name + " "))
