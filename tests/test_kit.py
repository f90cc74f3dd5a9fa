import os
from pathlib import Path

import pytest

from clad import kit


def test_missing_pdk_root_is_refused():
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set; the kit ihp-sg13g2 is looked for under it"):
        kit.kit_root(environ=environ)


def test_empty_pdk_root_is_refused():
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root(environ={"PDK_ROOT": ""})


def test_pdk_root_that_is_no_directory_is_refused(tmp_path):
    plain_file = tmp_path / "pdk"
    plain_file.write_text("")
    with pytest.raises(kit.KitError, match=r"PDK_ROOT \(.*pdk\) is not a directory"):
        kit.kit_root(environ={"PDK_ROOT": str(plain_file)})


def test_unknown_kit_is_refused(tmp_path):
    message = f"kit 'nokit' not found under PDK_ROOT ({tmp_path})"
    with pytest.raises(kit.KitError) as refusal:
        kit.kit_root("nokit", environ={"PDK_ROOT": str(tmp_path)})
    assert str(refusal.value) == message


def test_unknown_kit_is_refused_under_the_real_pdk_root():
    with pytest.raises(kit.KitError, match="kit 'nokit' not found under PDK_ROOT"):
        kit.kit_root("nokit")


def test_real_kit_is_found():
    root = kit.kit_root()
    assert root.name == kit.KIT_NAME
    assert root.parent == Path(os.environ["PDK_ROOT"])


@pytest.mark.parametrize("lookup, relative", [
    (kit.technology_lef, kit.TECHNOLOGY_LEF),
    (kit.ngspice_models, kit.NGSPICE_MODELS),
    (kit.klayout_technology, kit.KLAYOUT_TECHNOLOGY),
])
def test_kit_paths_exist(lookup, relative):
    path = lookup()
    assert path == kit.kit_root() / relative
    assert path.exists()


def test_technology_lef_defines_metal1():
    assert "LAYER Metal1" in kit.technology_lef().read_text()


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / kit.KIT_NAME).mkdir()
    with pytest.raises(kit.KitError, match="sg13g2_tech.lef"):
        kit.technology_lef(environ={"PDK_ROOT": str(tmp_path)})


def test_tool_on_path_is_found(tmp_path, monkeypatch):
    tool = tmp_path / "ngspice"
    tool.write_text("#!/bin/sh\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert kit.require_tool("ngspice") == str(tool)


def test_missing_tool_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="tool 'ngspice' is not on PATH"):
        kit.require_tool("ngspice")
