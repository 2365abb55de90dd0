import os
import subprocess
import sys
from pathlib import Path

import pytest

from iclevelshift import levelcheck

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "levelcheck"
CLEAN = CASES / "clean.v"
PORTS = CASES / "ports.toml"
CELLS_TOML = REPO / "cells" / "cells.toml"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def module_header(inputs=("a",), outputs=("y",)):
    names = [declared.split()[-1] for declared in inputs + outputs]
    lines = [f"module block ({', '.join(names)});"]
    lines += [f" input {declared};" for declared in inputs] + [f" output {declared};" for declared in outputs]
    return "\n".join(lines) + "\n"


HEADER = module_header()


@pytest.fixture(scope="module")
def library():
    if not KIT_LIBERTY.is_file():
        pytest.fail(f"no kit Liberty at {KIT_LIBERTY}")
    return levelcheck.load_library(KIT_LIBERTY, CELLS_TOML)


def write_netlist(tmp_path, body, header=HEADER):
    path = tmp_path / "block.v"
    path.write_text(header + body + "endmodule\n")
    return path


def check_body(tmp_path, library, body, header=HEADER):
    netlist = levelcheck.read_netlist(write_netlist(tmp_path, body, header))
    return levelcheck.check(netlist, levelcheck.read_ports(PORTS, library), library)


def run_main(capsys, netlist=CLEAN, ports=PORTS, liberty=KIT_LIBERTY):
    status = levelcheck.main(["--netlist", str(netlist), "--ports", str(ports), "--liberty", str(liberty),
                              "--cells", str(CELLS_TOML)])
    return status, capsys.readouterr().out.splitlines()


# CLEAN BLOCK

def test_clean_block_passes(library, capsys):
    status, lines = run_main(capsys)
    assert status == 0
    assert lines == ["level check: PASS, 13 nets, 13 loads, 0 mismatches"]


def test_command_line_exit_status(library, tmp_path):
    command = [sys.executable, "-m", "iclevelshift.levelcheck", "--ports", str(PORTS), "--liberty", str(KIT_LIBERTY)]
    clean = subprocess.run(command + ["--netlist", str(CLEAN)], capture_output=True, text=True, cwd=REPO)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    bad = write_netlist(tmp_path, " lsup_x1 up (.A(a), .X(y));\n")
    failed = subprocess.run(command + ["--netlist", str(bad)], capture_output=True, text=True, cwd=REPO)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1].startswith("level check: FAIL, ")


# MISMATCHES

def test_up_shifter_into_kit_gate_fails(library, tmp_path):
    result = check_body(tmp_path, library, " lsup_x1 up (.A(a), .X(n1));\n sg13g2_inv_1 inv (.A(n1), .Y(y));\n")
    assert result.mismatches == ["net n1: driver up/X at VDDH, load inv/A at VDD"]
    assert not result.passed


def test_kit_gate_into_down_shifter_fails(library, tmp_path):
    result = check_body(tmp_path, library, " sg13g2_buf_1 buf (.A(a), .X(n1));\n lsdn_x1 dn (.A(n1), .X(y));\n")
    assert result.mismatches == ["net n1: driver buf/X at VDD, load dn/A at VDDH"]


@pytest.mark.parametrize("inverter_first", [True, False])
def test_mismatching_load_among_several(library, tmp_path, inverter_first):
    loads = [" lsdn_x1 dn0 (.A(n1), .X());\n", " lsdn_x1 dn1 (.A(n1), .X(y));\n"]
    inverter = " sg13g2_inv_1 inv (.A(n1), .Y());\n"
    loads = [inverter] + loads if inverter_first else loads + [inverter]
    result = check_body(tmp_path, library, " lsup_x1 up (.A(a), .X(n1));\n" + "".join(loads))
    assert result.mismatches == ["net n1: driver up/X at VDDH, load inv/A at VDD"]
    assert result.loads == 5
    assert not result.problems


def test_constant_into_down_shifter_fails(library, tmp_path):
    result = check_body(tmp_path, library, " lsdn_x1 dn (.A(1'b0), .X(y));\n")
    assert result.mismatches == ["net 1'b0: driver constant 1'b0 at VDD, load dn/A at VDDH"]


# OUTPUT PORTS

def test_high_port_from_up_shifter_passes(library, tmp_path):
    body = " lsup_x1 up (.A(a), .X(y_h));\n sg13g2_buf_1 buf (.A(a), .X(y));\n"
    result = check_body(tmp_path, library, body, module_header(outputs=("y", "y_h")))
    assert result.passed
    assert (result.nets, result.loads) == (3, 4)


def test_high_port_from_kit_gate_fails(library, tmp_path):
    result = check_body(tmp_path, library, " sg13g2_buf_1 buf (.A(a), .X(y_h));\n", module_header(outputs=("y_h",)))
    assert result.mismatches == ["net y_h: driver buf/X at VDD, load port y_h at VDDH"]


def test_port_missing_from_ports_file_fails(library, tmp_path):
    body = " sg13g2_and2_1 gate (.A(a), .B(spare), .X(y));\n"
    result = check_body(tmp_path, library, body, module_header(inputs=("a", "spare")))
    assert result.problems == [f"{levelcheck.shown_path(tmp_path / 'block.v')}:3: port spare is not in the ports file",
                               "net spare: no driver for gate/B at VDD"]


# DRIVERS AND PINS

def test_two_drivers_fail(library, tmp_path):
    body = " sg13g2_buf_1 b0 (.A(a), .X(y));\n sg13g2_inv_1 b1 (.A(a), .Y(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.problems == ["net y: 2 drivers: b0/X at VDD, b1/Y at VDD"]


def test_no_driver_fails(library, tmp_path):
    result = check_body(tmp_path, library, " sg13g2_buf_1 buf (.A(floating), .X(y));\n")
    assert result.problems == ["net floating: no driver for buf/A at VDD"]


def test_unknown_cell_fails(library, tmp_path):
    result = check_body(tmp_path, library, " lsmid_x1 mid (.A(a), .X(y));\n")
    assert any("instance mid: unknown cell lsmid_x1" in line for line in result.problems)


def test_unknown_pin_fails(library, tmp_path):
    result = check_body(tmp_path, library, " sg13g2_buf_1 buf (.A(a), .B(a), .X(y));\n")
    assert any("instance buf: sg13g2_buf_1 has no pin B" in line for line in result.problems)


def test_open_input_fails_and_open_output_passes(library, tmp_path):
    body = " sg13g2_and2_1 gate (.A(a), .B(), .X(y));\n sg13g2_buf_1 spare (.A(a), .X());\n"
    result = check_body(tmp_path, library, body)
    assert [line.split(": ", 1)[1] for line in result.problems] == [
        "instance gate: input B of sg13g2_and2_1 is not connected"]


def test_supply_pins_and_nets_are_skipped(library, tmp_path):
    body = (" sg13g2_buf_1 buf (.A(a), .X(y), .VDD(VDD), .VSS(VSS));\n"
            " lsup_x1 up (.A(a), .X(y_h), .VDD(VDD), .VDDH(VDDH), .VSS(VSS));\n")
    assert check_body(tmp_path, library, body, module_header(outputs=("y", "y_h"))).passed


# A signal pin tied straight to a supply is judged at that supply's level; VSS is a low at any level.

def test_kit_input_tied_to_vddh_fails(library, tmp_path):
    body = " sg13g2_inv_1 inv (.A(VDDH), .Y(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.mismatches == ["net VDDH: tied to supply VDDH, load inv/A at VDD"]
    assert not result.passed


@pytest.mark.parametrize("supply", ("VDD", "VSS"))
def test_kit_input_tied_to_vdd_or_vss_passes(library, tmp_path, supply):
    body = f" sg13g2_nand2_1 gate (.A(a), .B({supply}), .Y(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.passed, result.problems + result.mismatches
    assert (result.nets, result.loads) == (3, 3)


def test_vddh_level_input_tied_to_vdd_fails(library, tmp_path):
    body = " lsdn_x1 dn (.A(VDD), .X(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.mismatches == ["net VDD: tied to supply VDD, load dn/A at VDDH"]


def test_vddh_level_input_tied_to_vddh_or_vss_passes(library, tmp_path):
    body = " lsdn_x1 dn (.A(VDDH), .X(y));\n lsdn_x1 dn2 (.A(VSS), .X(out));\n"
    assert check_body(tmp_path, library, body, module_header(outputs=("y", "out"))).passed


def test_output_driving_a_supply_fails(library, tmp_path):
    body = " sg13g2_buf_1 buf (.A(a), .X(VDD));\n sg13g2_buf_1 out (.A(a), .X(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.problems == ["net VDD: buf/X at VDD drives the supply"]


def test_joined_supplies_fail(library, tmp_path):
    body = " assign VDD = VDDH;\n sg13g2_buf_1 buf (.A(a), .X(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.problems == ["net VDD: supplies VDD, VDDH are joined"]


def test_kit_cell_vddh_pin_fails(library, tmp_path):
    body = " lsup_x1 up (.A(a), .X(y_h));\n sg13g2_buf_1 buf (.A(a), .X(y), .VDDH(y_h));\n"
    result = check_body(tmp_path, library, body, module_header(outputs=("y", "y_h")))
    assert any("sg13g2_buf_1 has no pin VDDH" in line for line in result.problems)


def test_inout_port_fails(library, tmp_path):
    body = " sg13g2_buf_1 buf (.A(a), .X(y));\n"
    result = check_body(tmp_path, library, body, HEADER.replace("(a, y)", "(a, y, pad)") + " inout pad;\n")
    [line] = result.problems
    assert line.endswith(": port pad is an inout, which the check cannot judge")


# NAMES

def test_escaped_names_and_bus_bits(library, tmp_path):
    body = (" wire \\u_core.q[2] ;\n"
            " sg13g2_and2_1 \\u_core.gate  (.A(data[0]), .B(data[1]), .X(\\u_core.q[2] ));\n"
            " lsdn_x1 dn (.A(\\u_core.q[2] ), .X(y));\n")
    result = check_body(tmp_path, library, body, module_header(inputs=("[1:0] data",)))
    assert result.mismatches == ["net \\u_core.q[2]: driver u_core.gate/X at VDD, load dn/A at VDDH"]
    assert (result.nets, result.loads, result.problems) == (4, 4, [])


def test_assign_joins_nets(library, tmp_path):
    body = " lsup_x1 up (.A(a), .X(n1));\n assign n2 = n1;\n sg13g2_inv_1 inv (.A(n2), .Y(y));\n"
    result = check_body(tmp_path, library, body)
    assert result.mismatches == ["net n1: driver up/X at VDDH, load inv/A at VDD"]


def test_assign_to_output_port(library, tmp_path):
    body = " lsup_x1 up (.A(a), .X(n1));\n assign y_h = n1;\n"
    assert check_body(tmp_path, library, body, module_header(outputs=("y_h",))).passed


# UNREADABLE INPUTS

def test_missing_netlist_fails(library, tmp_path, capsys):
    status, lines = run_main(capsys, netlist=tmp_path / "6_final.v")
    assert status == 1
    assert lines == [f"level check: FAIL, {tmp_path / '6_final.v'}: netlist not found"]


@pytest.mark.parametrize("text, message", [
    ("", "block.v:1: empty netlist"),
    ("// nothing here\n", "block.v:1: empty netlist"),
    (HEADER + " sg13g2_buf_1 buf (.A(a), .X(y));\n", "block.v:4: netlist ends early"),
    (HEADER + " assign y = a;\nendmodule\n", "block.v:5: module block has no instance"),
    (HEADER + " sg13g2_buf_1 buf (.A(a), .X(y));\n reg r;\nendmodule\n", "block.v:5: cannot read 'reg'"),
    (HEADER + " sg13g2_buf_1 buf (.A(a) .X(y));\nendmodule\n", "block.v:4: expected ','"),
    (HEADER + " sg13g2_buf_1 buf (.A(a), .X(y));\n # garbled\nendmodule\n", "block.v:5: cannot read '#'"),
    (HEADER + " sg13g2_buf_1 buf (.A(2'b01), .X(y));\nendmodule\n", "block.v:4: constant 2'b01 is not"),
    (module_header(inputs=("[1:0] data",)) + " sg13g2_buf_1 buf (.A(data), .X(y));\nendmodule\n",
     "block.v:4: bus data is used without a bit select"),
    (HEADER.replace(" output y;\n", "") + " sg13g2_buf_1 buf (.A(a), .X(y));\nendmodule\n",
     "block.v:1: port y has no direction"),
])
def test_unreadable_netlist_fails(library, tmp_path, capsys, text, message):
    path = tmp_path / "block.v"
    path.write_text(text)
    status, lines = run_main(capsys, netlist=path)
    assert status == 1
    [line] = lines
    assert line.startswith("level check: FAIL, ")
    assert f"{tmp_path / message}" in line


def test_missing_ports_file_fails(library, tmp_path, capsys):
    status, lines = run_main(capsys, ports=tmp_path / "ports.toml")
    assert status == 1
    assert lines == [f"level check: FAIL, {tmp_path / 'ports.toml'}: ports file not found"]


def test_unknown_port_level_fails(library, tmp_path, capsys):
    ports = tmp_path / "ports.toml"
    ports.write_text(PORTS.read_text().replace('out = "VDD"', 'out = "VDDL"'))
    status, lines = run_main(capsys, ports=ports)
    assert status == 1
    assert "port out has level 'VDDL'" in lines[-1]


def test_garbled_liberty_fails(capsys):
    status, lines = run_main(capsys, liberty=CASES / "garbled.lib")
    assert status == 1
    [line] = lines
    assert line.startswith("level check: FAIL, ") and "garbled.lib" in line


def test_failure_summary_is_last(library, tmp_path, capsys):
    netlist = write_netlist(tmp_path, " sg13g2_buf_1 buf (.A(a), .X(y_h));\n", module_header(outputs=("y_h",)))
    status, lines = run_main(capsys, netlist=netlist)
    assert status == 1
    assert lines == ["net y_h: driver buf/X at VDD, load port y_h at VDDH",
                     "level check: FAIL, 2 nets, 2 loads, 1 mismatches"]


def test_internal_error_fails(library, capsys, monkeypatch):
    def broken(*_):
        raise KeyError("lost")
    monkeypatch.setattr(levelcheck, "check", broken)
    status, lines = run_main(capsys)
    assert status == 1
    assert lines == ["level check: FAIL, internal error: KeyError: 'lost'"]
