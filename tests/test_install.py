"""The tool as installed, run from a user's own folder.

pip's wheel build needs the `wheel` package, which this machine does not have, so the
test lays the package out as pip would (the novtap folder with its kit data) in a folder
of its own and runs it from there with `python -m novtap`.
"""

import os
import shutil
import subprocess
import sys
import tomllib

from novtap.design import ROOT


def install(tmp_path):
    site = tmp_path / "site"
    shutil.copytree(ROOT / "novtap", site / "novtap", ignore=shutil.ignore_patterns("__pycache__"))
    return dict(os.environ, PYTHONPATH=str(site))


def novtap(args, cwd, env):
    return subprocess.run([sys.executable, "-m", "novtap", *args], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=600)


def test_kit_data_ships_with_the_package():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert "*.json" in project["tool"]["setuptools"]["package-data"]["novtap.kits"]


def test_views_in_a_user_folder(tmp_path):
    env = install(tmp_path)
    user = tmp_path / "user"
    (user / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "sky130.toml", user / "design")
    done = novtap(["views", "sky130"], user, env)
    assert done.returncode == 0, done.stderr
    for cell in ("pwscdc", "spg"):
        assert (user / "build" / "spice" / f"{cell}.spice").is_file()
        assert (user / "build" / "gds" / f"{cell}.gds").is_file()
    assert not (tmp_path / "site" / "build").exists()

    # the kit figures come from the package, wherever it is run
    done = subprocess.run([sys.executable, "-c", "from novtap import model; print(model.kit_path('sky130'))"],
                          cwd=user, env=env, capture_output=True, text=True)
    assert done.stdout.strip() == str(tmp_path / "site" / "novtap" / "kits" / "sky130.json")


def test_project_option_names_the_folder(tmp_path):
    env = install(tmp_path)
    user = tmp_path / "user"
    (user / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "sky130.toml", user / "design")
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    done = novtap(["--project", str(user), "views", "sky130"], elsewhere, env)
    assert done.returncode == 0, done.stderr
    assert (user / "build" / "spice" / "pwscdc.spice").is_file()
    assert not (elsewhere / "build").exists()


def test_user_folder_without_design_fails(tmp_path):
    env = install(tmp_path)
    user = tmp_path / "user"
    user.mkdir()
    done = novtap(["views", "sky130"], user, env)
    assert done.returncode == 2
    assert f"cannot read design file {user / 'design' / 'sky130.toml'}" in done.stderr
    assert not (user / "build").exists()
    done = novtap(["--project", str(tmp_path / "absent"), "views", "sky130"], user, env)
    assert done.returncode == 2
    assert "does not exist" in done.stderr


def test_size_in_a_folder_without_benches_fails_and_writes_nothing(tmp_path):
    env = install(tmp_path)
    user = tmp_path / "user"
    user.mkdir()
    shutil.copy(ROOT / "targets" / "vernier.toml", user / "target.toml")
    done = novtap(["size", "target.toml", "--kit", "sky130"], user, env)
    assert done.returncode == 2
    assert f"needs {user / 'signoff'}" in done.stderr
    assert not (user / "design").exists()
