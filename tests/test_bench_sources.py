import pytest

from analysis import bench_sources

CONFIGURATION = """
[library]
cells = ["steer", "core", "bias"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = ["spice/core.spice", "spice/tripgen.spice"]

[[bench]]
name = "direct"
deck = "benches/direct.sp"

[[bench]]
name = "nested"
deck = "benches/nested.sp"

[[bench]]
name = "hidden"
deck = "benches/hidden.sp"

[[bench]]
name = "child"
deck = "benches/child.sp"

[[bench]]
name = "cells"
deck = "benches/cells.sp"

[[bench]]
name = "command"
command = "python3 -m model.bench"
cell = ["steer", "core", "bias"]

[[bench]]
name = "logic"
command = "python3 -m analysis.logic_bench"
no_corners = "logic"
"""

DECKS = {
    "benches/direct.sp": "core in its own deck\nxcore vdd 0 a b c d e core\n",
    "benches/nested.sp": "core through a fixture\n.include $ROOT/benches/fixture.inc\n",
    "benches/fixture.inc": "xsteer vdd 0 iin out dir park pcopy ncopy steer\n"
                           "xcore vdd 0 ramp_i ramp_r cmp_i cmp_r vth_hi_r diff trim2 trim1 trim0\n"
                           "+ icmp_i icmp_r core $ the drawn core\n",
    "benches/hidden.sp": "core with its schematic included\n.include $ROOT/spice/tripgen.spice\n"
                         "xcore vdd 0 a b c d e core\n",
    "benches/child.sp": "a child of the core from its schematic\n.include ../spice/tripgen.spice\n"
                        "xtg vdd 0 vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0 tripgen\n",
    "benches/cells.sp": "xcore vdd 0 a b c d e core\n* steering cell alone\n"
                        "xsteer vdds 0 iin out dir park pcopy ncopy steer w=1u\n",
    "spice/tripgen.spice": ".subckt tripgen vdd vss vth_lo vth_hi_r vth_hi_i diff trim2 trim1 trim0\n.ends\n",
}


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(CONFIGURATION)
    for path, text in DECKS.items():
        (tmp_path / path).write_text(text)
    return tmp_path


def sources(project, names):
    return bench_sources.sources(names, str(project / "signoff" / "top.toml"), str(project))


def test_deck_that_instantiates_the_drawn_cell(project):
    assert sources(project, ["direct", "nested"]) == {"direct": "extracted", "nested": "extracted"}


def test_included_schematic_hides_the_extraction(project):
    assert sources(project, ["hidden", "child"]) == {"hidden": "schematic", "child": "schematic"}


def test_title_line_is_not_an_instance(project):
    assert sources(project, ["cells"]) == {"cells": "schematic"}


def test_command_bench_by_its_cells(project):
    assert sources(project, ["command"]) == {"command": "extracted"}


def test_summary_names_both_groups(project):
    text = bench_sources.summary(["direct", "child", "nested"], str(project / "signoff" / "top.toml"),
                                 str(project))
    assert text == ("The direct and nested benches run on the extracted core with steer and bias as "
                    "schematic, and the child bench runs on schematics.")


def test_missing_include_fails(project):
    (project / "spice" / "tripgen.spice").unlink()
    with pytest.raises(bench_sources.SourceError, match="cannot read"):
        sources(project, ["child"])


def test_unknown_bench_fails(project):
    with pytest.raises(bench_sources.SourceError, match="no bench absent"):
        sources(project, ["absent"])


def test_bench_without_deck_or_cells_fails(project):
    with pytest.raises(bench_sources.SourceError, match="neither a deck nor cells"):
        sources(project, ["logic"])


def test_garbled_configuration_fails(project):
    (project / "signoff" / "top.toml").write_text("[[bench]\nname = ")
    with pytest.raises(bench_sources.SourceError, match="cannot read"):
        sources(project, ["direct"])


def test_project_decks():
    found = bench_sources.sources(["convert", "comparator", "steer"])
    assert found == {"convert": "extracted", "comparator": "extracted", "steer": "schematic"}
