"""Corner file provenance tests"""

import json
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from soncorepll import provenance
from soncorepll.model_corner import Corner
from soncorepll.provenance import ProvenanceError, StaleCorner

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(REPO / "benches"))
import blocks  # noqa: E402
import simulate  # noqa: E402

KIT_FILES = {
    "sky130A/models/top_tt.spice": "provenance_kit_top.spice",
    "sky130A/models/top_ss.spice": "provenance_kit_top.spice",
    "sky130A/models/devices/fet.spice": "provenance_kit_fet.spice",
    "sky130A/lib/sections.spice": "provenance_kit_sections.spice",
    "sky130A/lib/params.spice": "provenance_kit_params.spice",
    provenance.CELL_LIBRARY: "provenance_kit_cells.spice",
}


def build_tree(folder):
    """A repository and a kit of the test cases under folder."""
    repo, kit = folder / "repo", folder / "pdk"
    copies = {
        "Makefile": CASES / "provenance_makefile.mk",
        "build/xschem/amp.spice": CASES / "provenance_amp.spice",
        "build/xschem/mirror.spice": CASES / "provenance_mirror.spice",
        "benches/header.py": CASES / "provenance_header.py",
        provenance.LIMITS: CASES / "provenance_limits.toml",
        "spice/divider.spice": REPO / "spice/divider.spice",
        "spice/soncorepll_core.spice": REPO / "spice/soncorepll_core.spice",
    }
    for name in provenance.GENERATORS:
        if name not in copies:
            (repo / name).parent.mkdir(parents=True, exist_ok=True)
            (repo / name).write_text(f"# {name}\n")
    for name, source in copies.items():
        (repo / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, repo / name)
    for name, source in KIT_FILES.items():
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / source, kit / name)
    return repo, kit


@pytest.fixture
def tree(tmp_path, monkeypatch):
    repo, kit = build_tree(tmp_path)
    monkeypatch.setattr(provenance, "ROOT", repo)
    monkeypatch.setattr(provenance, "PDK_ROOT", kit)
    return SimpleNamespace(repo=repo, kit=kit)


def write_corner(tree, corner="tt", inputs=None):
    path = tree.repo / f"soncorepll/corners/{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    document = {"generated_by": "test", "corner": corner}
    if inputs is not None:
        document["inputs"] = inputs
    path.write_text(json.dumps(document))
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# Keys

def test_inputs_name_every_kind_with_relative_keys(tree):
    digests = provenance.inputs("tt")
    print(f"{len(digests)} inputs at tt")
    assert set(digests) == {
        "netlist:build/xschem/amp.spice", "netlist:build/xschem/mirror.spice",
        "netlist:spice/divider.spice", "netlist:spice/soncorepll_core.spice",
        *(f"generator:{name}" for name in provenance.GENERATORS),
        "corner:tt",
        "kit:sky130A/models/top_tt.spice", "kit:sky130A/models/devices/fet.spice",
        "kit:sky130A/lib/sections.spice", "kit:sky130A/lib/params.spice", f"kit:{provenance.CELL_LIBRARY}",
    }
    assert all(len(value) == 64 and int(value, 16) >= 0 for value in digests.values())


def test_a_clone_in_another_folder_gives_the_same_inputs(tree, tmp_path, monkeypatch):
    first = provenance.inputs("ss")
    repo, kit = build_tree(tmp_path / "clone" / "deeper")
    edit(repo / "build/xschem/amp.spice", "/work/main/xschem", "/home/ci/clone/xschem")
    monkeypatch.setattr(provenance, "ROOT", repo)
    monkeypatch.setattr(provenance, "PDK_ROOT", kit)
    assert provenance.inputs("ss") == first


def test_each_corner_takes_its_own_kit_files_and_entry(tree):
    tt, ss = provenance.inputs("tt"), provenance.inputs("ss")
    assert "kit:sky130A/models/top_ss.spice" in ss and "kit:sky130A/models/top_ss.spice" not in tt
    assert "corner:ss" in ss and "corner:tt" not in ss


# Netlists

def test_a_comment_only_change_keeps_the_digest(tree):
    before = provenance.inputs("tt")
    netlist = tree.repo / "build/xschem/amp.spice"
    edit(netlist, "** sch_path: /work/main/xschem/amp.sch", "** sch_path: /tmp/elsewhere/xschem/amp.sch")
    edit(netlist, "*.PININFO", "   * moved by the netlister\n*.PININFO")
    edit(netlist, "W=4 nf=1 mult=1 m=1", "W=4 nf=1 mult=1 m=1   ")
    assert provenance.inputs("tt") == before


def test_a_device_change_changes_the_digest_and_is_named(tree):
    path = write_corner(tree, inputs=provenance.inputs("tt"))
    assert provenance.check(path, "tt") is None
    edit(tree.repo / "build/xschem/amp.spice", "W=2", "W=3")
    with pytest.raises(StaleCorner) as caught:
        provenance.check(path, "tt")
    message = str(caught.value)
    print(message)
    assert "netlist:build/xschem/amp.spice differs" in message
    assert "mirror" not in message
    assert message.endswith("run `make corners`")


@pytest.mark.parametrize("name, line, key", [
    ("spice/divider.spice", "Cextra out0 0 1f", "netlist:spice/divider.spice"),
    ("benches/simulate.py", "MAX_STEP = 10e-12", "generator:benches/simulate.py"),
])
def test_a_changed_top_netlist_or_generator_is_named(tree, name, line, key):
    path = write_corner(tree, inputs=provenance.inputs("tt"))
    with open(tree.repo / name, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(StaleCorner, match=re.escape(f"{key} differs")):
        provenance.check(path, "tt")


def test_missing_netlists_ask_for_make_netlists(tree):
    (tree.repo / "build/xschem/mirror.spice").unlink()
    with pytest.raises(ProvenanceError, match=r"build/xschem/mirror\.spice, run `make netlists`"):
        provenance.inputs("tt")


def test_a_makefile_without_cells_fails(tree):
    (tree.repo / "Makefile").write_text("CORNERS := tt\n")
    with pytest.raises(ProvenanceError, match="sets no CELLS"):
        provenance.inputs("tt")


# Generators and the corner table

def test_a_changed_corner_value_is_named(tree):
    path = write_corner(tree, corner="ss", inputs=provenance.inputs("ss"))
    edit(tree.repo / provenance.LIMITS, "temp = 125", "temp = 150")
    with pytest.raises(StaleCorner) as caught:
        provenance.check(path, "ss")
    assert "corner:ss differs" in str(caught.value)
    assert "netlist" not in str(caught.value)


def test_an_unknown_corner_fails(tree):
    with pytest.raises(ProvenanceError, match="nokit"):
        provenance.inputs("nokit")


def test_a_garbled_limits_file_fails(tree):
    (tree.repo / provenance.LIMITS).write_text("[[corner]\nname = \"tt\"\n")
    with pytest.raises(ProvenanceError, match="not valid TOML"):
        provenance.inputs("tt")


# Kit files

def test_a_kit_change_is_named(tree):
    path = write_corner(tree, inputs=provenance.inputs("tt"))
    edit(tree.kit / "sky130A/lib/params.spice", "320", "321")
    with pytest.raises(StaleCorner, match=r"kit:sky130A/lib/params\.spice differs"):
        provenance.check(path, "tt")


def test_a_missing_kit_file_named_by_an_include_fails(tree):
    (tree.kit / "sky130A/models/devices/fet.spice").unlink()
    with pytest.raises(ProvenanceError) as caught:
        provenance.inputs("tt")
    message = str(caught.value)
    assert "devices/fet.spice" in message and "does not exist" in message
    assert "sky130A/models/top_tt.spice" in message


def test_a_missing_file_named_by_a_lib_line_fails(tree):
    (tree.kit / "sky130A/lib/sections.spice").unlink()
    with pytest.raises(ProvenanceError, match="sections.spice.*does not exist"):
        provenance.inputs("tt")


def test_section_starts_and_comments_are_not_followed():
    assert provenance.named_file(b".lib tt") is None
    assert provenance.named_file(b".endl tt") is None
    assert provenance.named_file(b"* .include retired.spice") is None
    assert provenance.named_file(b"  .LIB '../lib/sections.spice' tt") == "../lib/sections.spice"
    assert provenance.named_file(b".inc params.spice") == "params.spice"


def test_a_kit_file_outside_the_kit_root_fails(tree):
    with open(tree.kit / "sky130A/models/devices/fet.spice", "a") as handle:
        handle.write(".include ../../../../outside.spice\n")
    (tree.kit.parent / "outside.spice").write_text("* outside\n")
    with pytest.raises(ProvenanceError, match="outside"):
        provenance.inputs("tt")


# Corner files

def test_a_missing_corner_file_fails(tree):
    with pytest.raises(StaleCorner, match=r"tt\.json does not exist, run `make corners`"):
        provenance.check(tree.repo / "soncorepll/corners/tt.json", "tt")


def test_a_corner_file_without_a_digest_fails(tree):
    path = write_corner(tree)
    with pytest.raises(StaleCorner, match="holds no digest of its inputs, run `make corners`"):
        provenance.check(path, "tt")


def test_a_garbled_digest_fails(tree):
    digests = provenance.inputs("tt")
    digests["corner:tt"] = "not a digest"
    with pytest.raises(StaleCorner, match="holds no digest"):
        provenance.check(write_corner(tree, inputs=digests), "tt")


def test_a_corner_file_that_is_not_json_fails(tree):
    path = write_corner(tree)
    path.write_text('{"generated_by": "test", "inputs": {')
    with pytest.raises(StaleCorner, match="cannot be read as JSON"):
        provenance.check(path, "tt")


def test_missing_and_extra_keys_are_named(tree):
    digests = provenance.inputs("tt")
    del digests["kit:sky130A/lib/params.spice"]
    digests["deck:benches/blocks/retired.sp"] = "0" * 64
    with pytest.raises(StaleCorner) as caught:
        provenance.check(write_corner(tree, inputs=digests), "tt")
    message = str(caught.value)
    assert "deck:benches/blocks/retired.sp is no longer an input" in message
    assert "kit:sky130A/lib/params.spice is missing from the file" in message


def test_a_file_of_another_corner_fails(tree):
    path = write_corner(tree, inputs=provenance.inputs("tt"))
    with pytest.raises(StaleCorner) as caught:
        provenance.check(path, "ss")
    assert "corner:ss is missing from the file" in str(caught.value)
    assert "corner:tt is no longer an input" in str(caught.value)


def test_a_long_list_names_ten_and_counts_the_rest(tree):
    digests = {key: "0" * 64 for key in provenance.inputs("tt")}
    with pytest.raises(StaleCorner) as caught:
        provenance.check(write_corner(tree, inputs=digests), "tt")
    message = str(caught.value)
    assert message.count(" differs") == 10
    assert f"and {len(digests) - 10} more, run `make corners`" in message


# The repository and kit on this machine

def test_the_kit_of_each_corner_is_found_on_this_machine():
    for corner in ("tt", "ss", "ff"):
        digests = provenance.kit_inputs(corner)
        print(f"{corner}: {len(digests)} kit files")
        assert "kit:sky130A/libs.tech/combined/continuous/models_fet.spice" in digests
        assert f"kit:sky130A/libs.tech/combined/corners/{corner}.spice" in digests
        assert all(not key[4:].startswith("/") for key in digests)


def test_the_digest_lists_agree_with_the_benches():
    assert str(simulate.KIT_CELLS).endswith(provenance.CELL_LIBRARY)
    assert sorted(provenance.cells()) == sorted(simulate.CELLS)
    assert simulate.SPICEINIT == REPO / "benches/blocks/.spiceinit"
    assert all((REPO / name).is_file() for name in provenance.GENERATORS + provenance.TOP_NETLISTS)


# Corner document of the blocks bench

def test_the_corner_document_carries_its_inputs_after_its_command():
    setup = SimpleNamespace(corner="tt", process="tt", vdd=1.8, temp=27.0)
    bands = [{"band": band, "vctrl": [0.5, 1.2], "freq_hz": [4e8 + 1e8 * band, 6e8 + 1e8 * band]}
             for band in range(8)]
    inputs = {"corner:tt": "a" * 64}
    document = blocks.corner_document(setup, "python3 benches/blocks.py --corner tt", {"vlow": 0.6, "vmid": 0.85,
                                      "vhigh": 1.1}, bands, blocks.STAND_IN_PUMP, {"r1": 9e3, "c1": 1e-10,
                                      "c2": 1.5e-12, "r1b": 9e3}, 1e-10, inputs)
    text = blocks.corner_text(document)
    assert text.splitlines()[0] == '{"generated_by": "python3 benches/blocks.py --corner tt",'
    assert list(json.loads(text))[-1] == "inputs"
    assert json.loads(text)["inputs"] == inputs
    assert Corner.from_dict(json.loads(text)).vdd == pytest.approx(1.8)
    assert "inputs" not in blocks.corner_document(setup, "x", {}, [], {}, {}, 0.0)


def test_a_corner_file_is_written_only_from_the_committed_netlists_and_header():
    expected = [REPO / f"build/xschem/{cell}.spice" for cell in provenance.cells()] + [REPO / "spice/divider.spice"]
    setup = SimpleNamespace(corner="tt", process="tt", vdd=1.8, temp=27.0, header_path=Path("header.spice"),
                            includes=[Path("/tmp/signoff/netlist.spice"), REPO / "spice/divider.spice"],
                            header_text=blocks.corner_header("tt"))
    with pytest.raises(simulate.BenchError, match="only from the netlists of build/xschem"):
        blocks.written_inputs(setup)
    setup.includes = expected
    setup.header_text = "* another header\n"
    with pytest.raises(simulate.BenchError, match="run `make headers`"):
        blocks.written_inputs(setup)
    setup.header_text = blocks.corner_header("tt")
    setup.vdd = 1.71
    with pytest.raises(simulate.BenchError, match="not the limits file's tt"):
        blocks.written_inputs(setup)


# Command line

def test_the_command_passes_only_matching_corner_files(tree, capsys):
    write_corner(tree, "tt", provenance.inputs("tt"))
    write_corner(tree, "ss", provenance.inputs("tt"))
    assert provenance.main(["tt"]) == 0
    assert "tt.json matches its inputs" in capsys.readouterr().out
    assert provenance.main(["tt", "ss"]) == 1
    assert "FAILED" in capsys.readouterr().out


def test_the_command_lists_every_input_file(tree, capsys):
    assert provenance.main(["--files", "tt"]) == 0
    listed = capsys.readouterr().out.split()
    assert str(tree.repo / "build/xschem/amp.spice") in listed
    assert str(tree.repo / provenance.LIMITS) in listed
    assert str(tree.kit / "sky130A/lib/params.spice") in listed
    assert len(listed) == len(set(listed)) == len(provenance.inputs("tt"))
