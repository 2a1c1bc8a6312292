"""The benches that open a loop or add probes wire the leaves as rajvga.spice does; the converter's DC benches
leave out the gain chain."""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
LEAVES = {"rajvga_bias", "rajvga_vi", "rajvga_core", "rajvga_expmir", "rajvga_gain1", "rajvga_gain2",
          "rajvga_load", "rajvga_tmux", "rajvga_servo1", "rajvga_servo2"}
PROBED_BENCHES = ["conv_law.sp", "mirror_loop.sp", "testpad.sp", "ic_step.sp", "pad_loop.sp", "powerup.sp",
                  "supply_budget.sp", "gain_cells.sp"]
# DC benches of the converter leave out the leaves that draw no DC current from vgexp
CHAIN = {"xgain1", "xgain2", "xservo1", "xservo2"}
LEFT_OUT = {"conv_law.sp": CHAIN, "testpad.sp": CHAIN}


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def leaf_pins(lines):
    """Map each leaf instance name to its cell and its nets, and find the 0 V probe sources."""
    instances = {}
    probes = []
    for line in lines:
        if line.startswith("."):
            continue
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("x") and fields[-1] in LEAVES:
            instances[name] = (fields[-1], [net.lower() for net in fields[1:-1]])
        elif name.startswith("v") and len(fields) >= 4 and re.fullmatch(r"(dc\s+)?0(\s+ac\s+0)?",
                                                                      " ".join(fields[3:]).lower()):
            probes.append((fields[1].lower(), fields[2].lower()))
    return instances, probes


def partition(instances, probes, aliases):
    """Group the leaf pins by the net they sit on, with probe sources shorted."""
    parent = {}

    def find(net):
        net = aliases.get(net, net)
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for a, b in probes:
        parent[find(a)] = find(b)
    groups = {}
    for name, (cell, nets) in instances.items():
        for pin, net in enumerate(nets):
            groups.setdefault(find(net), set()).add((name, pin))
    return {frozenset(group) for group in groups.values()}


def top_wiring(left_out=frozenset()):
    lines = logical_lines(os.path.join(ROOT, "rajvga.spice"))
    instances, probes = leaf_pins(lines)
    instances = {name: value for name, value in instances.items() if name not in left_out}
    return instances, partition(instances, probes, {})


def check_bench(path, left_out):
    top_instances, top_groups = top_wiring(left_out)
    instances, probes = leaf_pins(logical_lines(path))
    assert {name: cell for name, (cell, _) in instances.items()} == \
        {name: cell for name, (cell, _) in top_instances.items()}
    for name, (cell, nets) in instances.items():
        assert len(nets) == len(top_instances[name][1]), f"{path}: {name} has another pin count"
    # the bench ground is the top cell's vss
    assert partition(instances, probes, {"vss": "0"}) == top_groups


@pytest.mark.parametrize("bench", PROBED_BENCHES)
def test_bench_wires_leaves_as_top(bench):
    print(f"comparing {bench} with rajvga.spice")
    check_bench(os.path.join(ROOT, "benches", bench), LEFT_OUT.get(bench, frozenset()))


def test_leaf_left_out_elsewhere_is_caught(tmp_path):
    text = open(os.path.join(ROOT, "benches", "mirror_loop.sp")).read()
    lines = [line for line in text.split("\n") if not line.startswith("Xservo1 ")]
    assert len(lines) < len(text.split("\n"))
    path = tmp_path / "short.sp"
    path.write_text("\n".join(lines))
    with pytest.raises(AssertionError):
        check_bench(str(path), frozenset())


def test_leaf_left_in_where_left_out_is_caught():
    print("comparing mirror_loop.sp with the converter benches' leaves")
    with pytest.raises(AssertionError):
        check_bench(os.path.join(ROOT, "benches", "mirror_loop.sp"), CHAIN)


def test_swapped_pins_are_caught(tmp_path):
    text = open(os.path.join(ROOT, "benches", "conv_law.sp")).read()
    swapped = text.replace("Xcore vdd 0 ia ib ivc", "Xcore vdd 0 ib ia ivc", 1)
    assert swapped != text
    path = tmp_path / "swapped.sp"
    path.write_text(swapped)
    _, top_groups = top_wiring()
    instances, probes = leaf_pins(logical_lines(str(path)))
    assert partition(instances, probes, {"vss": "0"}) != top_groups


def test_top_holds_no_device_of_its_own():
    for line in logical_lines(os.path.join(ROOT, "rajvga.spice")):
        if line.startswith("."):
            continue
        fields = line.split()
        assert fields[0].lower().startswith("x") and fields[-1] in LEAVES, line
