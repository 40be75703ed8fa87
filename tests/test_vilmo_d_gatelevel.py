# ---------------------------------------------------------------------------
# test_vilmo_d_gatelevel.py   synthesised netlist to transistor subcircuit
# ---------------------------------------------------------------------------
import pytest

from vilmo_d import gatelevel

KIT     = gatelevel.KIT_SPICE.read_text()
LIBERTY = gatelevel.LIBERTY.read_text()


def inverter(name, source, target):
    return (f"  sky130_fd_sc_hd__clkinv_1 {name} (\n"
            f"    .A({source}),\n"
            f"    .Y({target})\n"
            f"  );\n")


def netlist(extra="", skip=None):
    outputs = [f"coarse[{i}]" for i in range(64)] + [f"fine[{j}]" for j in range(15)]
    cells = [inverter(f"_{index:03d}_", "below", net)
             for index, net in enumerate(outputs) if net != skip]
    return "module vilmo_d_ctrl (...);\n" + "".join(cells) + extra + "endmodule\n"


def test_clean_netlist_converts():
    text, count, used = gatelevel.convert(netlist(), KIT, LIBERTY)
    assert count == 79
    assert used == ["sky130_fd_sc_hd__clkinv_1"]
    assert "x000 below VGND VGND VPWR VPWR C0 sky130_fd_sc_hd__clkinv_1" in text


def test_outputs_of_cells_come_from_the_liberty():
    outputs = gatelevel.cell_outputs(LIBERTY)
    assert outputs["sky130_fd_sc_hd__a21oi_1"] == {"Y"}
    assert outputs["sky130_fd_sc_hd__dfrtp_1"] == {"Q"}


def test_floating_net_fails():
    with pytest.raises(ValueError, match="net 9 is read by _500_ and driven by no cell"):
        gatelevel.convert(netlist(inverter("_500_", "_9_", "_10_")), KIT, LIBERTY)


def test_contended_net_fails():
    with pytest.raises(ValueError, match="net C0 has 2 drivers"):
        gatelevel.convert(netlist(inverter("_500_", "rst_n", "coarse[0]")), KIT, LIBERTY)


def test_undriven_output_fails():
    with pytest.raises(ValueError, match="output F3 is driven by no cell"):
        gatelevel.convert(netlist(skip="fine[3]"), KIT, LIBERTY)


def test_undefined_constant_fails():
    with pytest.raises(ValueError, match="undriven constant"):
        gatelevel.convert(netlist(inverter("_500_", "1'hx", "_10_")), KIT, LIBERTY)
