# ======================================================================
# test_configs.py  Scripts named by the sign-off configurations
# ======================================================================

import re
import tomllib

import pytest

from conftest import ROOT

CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                 if not path.name.endswith(".limits.toml") and path.name != "corners.toml")
PYTHON = "build/venv/bin/python "


def scripts(path):
    config = tomllib.loads(path.read_text())
    for bench in config.get("bench", []):
        for key in ("post", "command"):
            if key in bench:
                yield bench["name"], bench[key]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_scripts_run_the_project_environment(path):
    # A bare python3 is the system's, which lacks scipy in a fresh shell
    found = list(scripts(path))
    assert found
    for name, script in found:
        if re.match(r"python3?\b", script):
            pytest.fail(f"{path.name}: bench {name} runs {script.split()[0]}, not {PYTHON.strip()}")
        if "spequad." in script:
            assert script.startswith(PYTHON), (path.name, name, script)
