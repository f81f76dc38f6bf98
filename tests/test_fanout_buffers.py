# ==============================================================================
# test_fanout_buffers.py  High-fanout buffering of the mapped netlist
# ==============================================================================

import importlib.util
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("fanout_buffers", ROOT / "scripts" / "fanout_buffers.py")
fanout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fanout)


def module(sinks, pin="A", driver_bit=2):
    """One nor2 driving bit 2 into `sinks` inverters on `pin`."""
    cells = {"driver": {"type": "sky130_fd_sc_hd__nor2_1",
                        "port_directions": {"A": "input", "B": "input", "Y": "output"},
                        "connections": {"A": [3], "B": [4], "Y": [driver_bit]}}}
    for index in range(sinks):
        cells[f"sink{index}"] = {"type": "sky130_fd_sc_hd__inv_1",
                                 "port_directions": {pin: "input", "Y": "output"},
                                 "connections": {pin: [driver_bit], "Y": [100 + index]}}
    return {"cells": cells, "netnames": {"n": {"bits": [driver_bit]}, "a": {"bits": [3]}, "b": {"bits": [4]}}}


def loads(design, bit):
    return [name for name, cell in design["cells"].items()
            for pin, bits in cell["connections"].items()
            if cell["port_directions"][pin] == "input" and bit in bits]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_forty_sinks_take_three_buffers_of_at_most_sixteen():
    design = module(40)
    assert fanout.buffer_module(design) == {2: 3}
    buffers = sorted(name for name in design["cells"] if name.startswith("fanout_"))
    assert buffers == ["fanout_2_0", "fanout_2_1", "fanout_2_2"]
    assert sorted(loads(design, 2)) == buffers
    sizes = sorted(len(loads(design, design["cells"][name]["connections"]["X"][0])) for name in buffers)
    assert sizes == [13, 13, 14]
    assert sum(sizes) == 40
    assert all(design["cells"][name]["type"] == "sky130_fd_sc_hd__buf_2" for name in buffers)


def test_net_at_the_limit_is_left_alone():
    design = module(16)
    before = json.dumps(design, sort_keys=True)
    assert fanout.buffer_module(design) == {}
    assert json.dumps(design, sort_keys=True) == before


def test_seventeen_sinks_split_in_two():
    design = module(17)
    assert fanout.buffer_module(design) == {2: 2}
    assert len(loads(design, 2)) == 2


def test_clock_nets_are_not_buffered():
    design = module(40, pin="CLK")
    assert fanout.buffer_module(design) == {}


def test_new_bits_do_not_collide():
    design = module(40)
    fanout.buffer_module(design)
    outputs = [cell["connections"]["X"][0] for name, cell in design["cells"].items() if name.startswith("fanout_")]
    used = {bit for net in design["netnames"].values() for bit in net["bits"]}
    assert len(set(outputs)) == 3
    assert not set(outputs) & {2, 3, 4}
    assert set(outputs) <= used


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_json_fails(tmp_path, capsys):
    source = tmp_path / "bad.json"
    source.write_text('{"modules": {"ledra_digital": ')
    assert fanout.main([str(source), str(tmp_path / "out.json"), "--top", "ledra_digital"]) == 1
    assert "fanout_buffers:" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_top_fails(tmp_path, capsys):
    source = tmp_path / "design.json"
    source.write_text(json.dumps({"modules": {"other": module(4)}}))
    assert fanout.main([str(source), str(tmp_path / "out.json"), "--top", "ledra_digital"]) == 1
    assert "ledra_digital is not in" in capsys.readouterr().err


def test_pin_without_direction_fails():
    design = module(20)
    del design["cells"]["sink3"]["port_directions"]["A"]
    with pytest.raises(fanout.NetlistError, match="sink3 pin A has no direction"):
        fanout.buffer_module(design)


def test_missing_file_fails(tmp_path):
    assert fanout.main([str(tmp_path / "none.json"), str(tmp_path / "out.json"), "--top", "ledra_digital"]) == 1


# ------------------------------------------------------------------------------
# Drive limits at ss_n40C_1v60
# ------------------------------------------------------------------------------

SLOW_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib")


def fanout_verilog(sinks, buffered):
    lines = ["module fan (a, b, y);", "  input a, b;", f"  output [{sinks - 1}:0] y;", "  wire n;",
             "  sky130_fd_sc_hd__nor2_1 driver (.A(a), .B(b), .Y(n));"]
    for index in range(sinks):
        net = f"g{index // 16}" if buffered else "n"
        lines.append(f"  sky130_fd_sc_hd__inv_1 sink{index} (.A({net}), .Y(y[{index}]));")
    if buffered:
        for group in range(-(-sinks // 16)):
            lines += [f"  wire g{group};", f"  sky130_fd_sc_hd__buf_2 buffer{group} (.A(n), .X(g{group}));"]
    return "\n".join(lines + ["endmodule", ""])


@pytest.mark.parametrize("buffered, met", [(False, False), (True, True)])
def test_drive_limits_script(tmp_path, buffered, met):
    netlist, sdc = tmp_path / "fan.v", tmp_path / "fan.sdc"
    netlist.write_text(fanout_verilog(40, buffered))
    sdc.write_text("set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]\n"
                   "set_load 0.01 [all_outputs]\n")
    env = dict(os.environ, LIMITS_LIB=str(SLOW_LIB), LIMITS_NETLIST=str(netlist),
               LIMITS_TOP="fan", LIMITS_SDC=str(sdc))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "scripts" / "drive_limits.tcl")],
                            env=env, capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    assert any(line.startswith("slew violations") for line in lines), result.stdout + result.stderr
    assert (lines[-1] == "drive limits met") == met
