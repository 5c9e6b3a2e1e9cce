import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_klayout(script, folder, **variables):
    """Run a KLayout script with the kit's PCells and a temp folder of its own inside folder; returns the finished process.

    The kit's SG13_dev autorun writes each preprocessed PCell module to one fixed file in the temp folder, so KLayout
    runs that share a temp folder race on it.
    """
    temp = Path(folder) / ".tmp"
    temp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(temp.resolve()))
    argv = ["klayout", "-zz", "-r", str(script), *(word for key, value in variables.items() for word in ("-rd", f"{key}={value}"))]
    return subprocess.run(argv, env=env, capture_output=True, text=True)


def build_layouts(folder, cells):
    """Build the named primitives with the project's KLayout entry into folder."""
    done = run_klayout(ROOT / "yanora/layout/build.py", folder, out=folder, cells=",".join(cells))
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: Path(folder) / f"{name}.gds" for name in cells}


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every primitive, built once for the session; tests that change a layout change a copy."""
    from yanora import records

    return build_layouts(tmp_path_factory.mktemp("gds"), list(records.load()))


@pytest.fixture
def layouts(built):
    return lambda *cells: {name: built[name] for name in cells}


def generated_cases(tmp_path_factory, script):
    """Run a committed case script into a fresh folder; returns name -> the NAME.gds that it wrote."""
    folder = tmp_path_factory.mktemp(Path(script).parent.name)
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return lambda name: folder / f"{name}.gds"


def copy_with(source, target, change):
    """A flat copy of a built cell, changed by change(layout, cell)."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.flatten(True)
    change(layout, cell)
    layout.write(str(target))
    return target


def cut(name, region):
    """A change that removes the region from a layer."""
    import klayout.db as kdb

    from yanora import kit

    def change(layout, cell):
        index = layout.find_layer(*kit.layer(name))
        shapes = kdb.Region(cell.shapes(index)) - region
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    return change
