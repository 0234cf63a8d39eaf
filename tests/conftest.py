import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def generator(name):
    """A case generator of tests/cases, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def noise_case(tmp_path_factory):
    """The synthetic noise run: its run.log from tests/cases/noise_run and its spectra from the generator."""
    folder = tmp_path_factory.mktemp("noise_run")
    shutil.copy(CASES / "noise_run" / "run.log", folder)
    generator("make_noise_run").main(folder)
    return folder


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    """The synthetic latch-up layouts: their expected reaches and their GDS files."""
    cases = generator("latchup_layouts")
    return cases.CASES, cases.main(tmp_path_factory.mktemp("latchup"))
