import pytest

from kamrail import eyeplot


def test_netlist_source_names_the_extracted_blocks(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n* drv_stage, extracted by the project\n.subckt drv_stage a\n.ends\n"
                                           "* mux21\n.subckt mux21 a\n.ends\n")
    assert eyeplot.netlist_source(tmp_path) == "schematic, extracted drv_stage"
    (tmp_path / "cells.spice").write_text("* mux21\n.subckt mux21 a\n.ends\n")
    assert eyeplot.netlist_source(tmp_path) == "schematic"


def test_netlist_source_needs_the_netlist(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        eyeplot.netlist_source(tmp_path)
