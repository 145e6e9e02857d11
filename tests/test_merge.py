import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

NETLIST = """* extracted
.subckt pump up vx vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.1 pd=2 ps=1
X1 b g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.7 pd=4 ps=6
X2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4 ps=4
X3 a h b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2 ps=2
C0 a vss 1.5f
.ends
"""


def merged(tmp_path):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(NETLIST)
    merge.main(str(source), str(target))
    return target.read_text().splitlines()


def test_parallel_fingers_become_one_device(tmp_path):
    lines = merged(tmp_path)
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 3
    pair = [line for line in devices if " w=1 " in line and " g " in line][0]
    words = dict(word.split("=") for word in pair.split()[6:])
    assert words["m"] == words["mult"] == "2"
    # The reversed finger's source junction belongs to net a, which is our drain.
    assert float(words["ad"]) * 2 == 0.3 + 0.7
    assert float(words["as"]) * 2 == 0.1 + 0.5
    assert float(words["pd"]) * 2 == 2 + 6


def test_other_widths_and_gates_stay_apart(tmp_path):
    lines = merged(tmp_path)
    assert any(" w=2 " in line and "m=" not in line for line in lines if line.startswith("XM"))
    assert any(" h " in line for line in lines if line.startswith("XM"))


def test_capacitors_and_subckt_lines_kept(tmp_path):
    lines = merged(tmp_path)
    assert lines[1].startswith(".subckt pump")
    assert lines[2].startswith("XM")
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends"
