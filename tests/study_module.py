# ----------------------------------------------------------------------------
# study_module.py          Loads a study script as a module for its tests
# ----------------------------------------------------------------------------

import importlib.util

from imsep.paths import ROOT


def load(name: str, *path: str):
    spec = importlib.util.spec_from_file_location(name, ROOT.joinpath("studies", *path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
