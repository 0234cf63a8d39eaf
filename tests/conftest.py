import importlib.util
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def noise_case(tmp_path_factory):
    """The synthetic noise run: its run.log from tests/cases/noise_run and its spectra from the generator."""
    spec = importlib.util.spec_from_file_location("make_noise_run", CASES / "make_noise_run.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    folder = tmp_path_factory.mktemp("noise_run")
    shutil.copy(CASES / "noise_run" / "run.log", folder)
    generator.main(folder)
    return folder
