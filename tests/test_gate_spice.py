import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gate_spice  # noqa: E402

CELLS = """\
* a small library in the kit's form
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q CLK D RESET_B sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_odd_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
"""
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "dantenna", "dpantenna"}

PORTS = """module pap_counter (BIT, TCLK, TRST_N, VALID, CODE);
 input BIT;
 input TCLK;
 input TRST_N;
 output VALID;
 output [6:0] CODE;
 wire \\release_sync[0] ;
"""


def netlist(body):
    return PORTS + body + "endmodule\n"


BODY = """ // a comment
 sg13g2_dfrbpq_1 \\release_sync[0]$_DFF_PN0_  (.RESET_B(TRST_N),
    .D(1'b1),
    .Q(\\release_sync[0] ),
    .CLK(TCLK));
 sg13g2_inv_1 _1_ (.A(\\release_sync[0] ), .Y(CODE[3]));
 sg13g2_antennanp ANTENNA_1 (.A(BIT));
 sg13g2_fill_1 FILLER_0 ();
"""


def convert(body=BODY, models=MODELS):
    ports, instances = gate_spice.read_verilog(netlist(body))
    return gate_spice.write_spice(ports, instances, gate_spice.read_cells(CELLS), models)


def test_known_answer():
    text = convert()
    lines = text.splitlines()
    assert lines[1] == (".subckt pap_counter TCLK TRST_N BIT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 "
                        "VALID VDD VSS")
    assert "Xrelease_sync_0___DFF_PN0_ release_sync_0_ TCLK VDD TRST_N VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_1_ CODE3 release_sync_0_ VDD VSS sg13g2_inv_1" in lines
    assert "XANTENNA_1 BIT VDD VSS sg13g2_antennanp" in lines
    assert ".ends pap_counter" in lines


def test_used_cells_copied_and_fill_dropped():
    text = convert()
    for cell in ("sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_antennanp"):
        assert text.count(f".subckt {cell} ") == 1
    assert "sg13g2_fill_1" not in text
    assert "sg13g2_odd_1" not in text
    assert "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1" in text


def test_unconnected_output_gets_its_own_node():
    body = BODY + " sg13g2_inv_1 _2_ (.A(BIT), .Y());\n sg13g2_inv_1 _3_ (.A(BIT), .Y());\n"
    lines = convert(body).splitlines()
    two = next(line for line in lines if line.startswith("X_2_ ")).split()[1]
    three = next(line for line in lines if line.startswith("X_3_ ")).split()[1]
    assert two != three and "open" in two


def test_escaped_name_apart_from_a_bus_bit():
    body = BODY + " sg13g2_inv_1 _2_ (.A(release_sync[0]), .Y(VALID));\n"
    ports, instances = gate_spice.read_verilog(netlist(body))
    text = gate_spice.write_spice(ports, instances, gate_spice.read_cells(CELLS), MODELS)
    escaped = next(line for line in text.splitlines() if line.startswith("X_1_ ")).split()[2]
    plain = next(line for line in text.splitlines() if line.startswith("X_2_ ")).split()[2]
    assert escaped != plain and escaped.lower() != plain.lower()


def test_unknown_model_fails():
    body = BODY + " sg13g2_odd_1 _2_ (.A(BIT), .Y(VALID));\n"
    with pytest.raises(gate_spice.SpiceError, match="sg13_hv_nmos"):
        convert(body)


def test_cell_missing_from_library_fails():
    with pytest.raises(gate_spice.SpiceError, match="sg13g2_nand2_1"):
        convert(BODY + " sg13g2_nand2_1 _2_ (.A(BIT), .B(TCLK), .Y(VALID));\n")


def test_pin_missing_from_cell_fails():
    with pytest.raises(gate_spice.SpiceError, match="no pin B"):
        convert(BODY + " sg13g2_inv_1 _2_ (.A(BIT), .B(TCLK), .Y(VALID));\n")


@pytest.mark.parametrize("body", [" sg13g2_inv_1 _2_ (.A(BIT) .Y(VALID)\n", " assign VALID = BIT;\n",
                                  " sg13g2_inv_1 _2_ (BIT, VALID);\n", " sg13g2_inv_1 _2_ (.A(BIT[), .Y(VALID));\n",
                                  " sg13g2_inv_1 _2_ (.A(BIT), .Y(VALID)); #\n"])
def test_garbled_netlist_fails(body):
    with pytest.raises(gate_spice.SpiceError):
        convert(body)


def test_other_ports_fail():
    text = netlist(BODY).replace("output [6:0] CODE;", "output [5:0] CODE;")
    ports, instances = gate_spice.read_verilog(text)
    with pytest.raises(gate_spice.SpiceError, match="ports"):
        gate_spice.write_spice(ports, instances, gate_spice.read_cells(CELLS), MODELS)


def test_no_module_fails():
    with pytest.raises(gate_spice.SpiceError, match="no module"):
        gate_spice.read_verilog("module other (a);\n input a;\nendmodule\n")


def test_main_writes_file_and_fails_on_missing_input(tmp_path):
    (tmp_path / "n.v").write_text(netlist(BODY))
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "models.lib").write_text(".subckt sg13_lv_nmos d g s b\n.ends\n.subckt sg13_lv_pmos d g s b\n.ends\n"
                                         ".subckt dantenna 1 2\n.ends\n")
    out = tmp_path / "out.spice"
    assert gate_spice.main([str(tmp_path / "n.v"), str(tmp_path / "cells.spice"), str(out),
                            "--models", str(tmp_path / "models.lib")]) == 0
    assert out.read_text().startswith("* pap_counter")
    assert gate_spice.main([str(tmp_path / "none.v"), str(tmp_path / "cells.spice"), str(out)]) == 1


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


@pytest.mark.skipif(not KIT.is_dir(), reason="no IHP kit")
def test_kit_cells_use_only_the_models_that_signoff_loads():
    """Every device of the kit's logic cells is defined in the files that the header's mos and dio sections include."""
    cells = gate_spice.read_cells((KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text())
    models = gate_spice.model_names([KIT / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
                                     KIT / "libs.tech/ngspice/models/diodes.lib"])
    used = {model.lower() for _, _, devices in cells.values() for model in devices if model}
    assert used and used <= models


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "pap_counter"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*C_UNIT 1 PF

*NAME_MAP
*1 TCLK
*2 release_sync\\[0\\]
*3 CODE[3]

*D_NET *1 0.0064
*CONN
*P TCLK I
*END

*D_NET *2 0.00015
*END

*D_NET *3 0.002
*END
"""


def test_spef_caps_on_their_nodes():
    wires = gate_spice.read_spef(SPEF)
    assert wires == pytest.approx({"TCLK": 6.4e-15, "\\release_sync[0]": 1.5e-16, "CODE[3]": 2e-15})
    ports, instances = gate_spice.read_verilog(netlist(BODY))
    lines = gate_spice.write_spice(ports, instances, gate_spice.read_cells(CELLS), MODELS, wires=wires).splitlines()
    assert "CW1 CODE3 VSS 2f" in lines
    assert "CW2 TCLK VSS 6.4f" in lines
    assert "CW3 release_sync_0_ VSS 0.15f" in lines
    assert lines.index("CW1 CODE3 VSS 2f") < lines.index(".ends pap_counter")


def test_spef_net_missing_from_netlist_fails():
    wires = gate_spice.read_spef(SPEF.replace("*3 CODE[3]", "*3 other"))
    ports, instances = gate_spice.read_verilog(netlist(BODY))
    with pytest.raises(gate_spice.SpiceError, match="other"):
        gate_spice.write_spice(ports, instances, gate_spice.read_cells(CELLS), MODELS, wires=wires)


@pytest.mark.parametrize("text", ["", SPEF.replace("*C_UNIT 1 PF", ""), SPEF.replace("0.0064", "x"),
                                  SPEF.replace("0.0064", "-1"), SPEF.split("*D_NET")[0]])
def test_garbled_spef_fails(text):
    with pytest.raises(gate_spice.SpiceError):
        gate_spice.read_spef(text)
