#!/usr/bin/env python3
"""Operating point of the settled core: saturation margins of M5, M6 and the fb leg, gate leakage on VB and fb."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from spice_run import run_deck, signoff_paths  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STOP_US = 400
SETTLED = 3e-3

# core instances and the block each one holds (netlist/iref_core.spice)
CORE_BLOCKS = {"xbmul": "bmul", "xcell": "stcell", "xstart": "startup", "xdac": "trimdac"}

DECK = """* core operating point at the end of a supply ramp
{header}
.include {netlist}
.include {root}/netlist/iref_core.spice
* A tighter truncation error than the default 7: the start-up's turn-on near VDD = 0.45 V
* stopped runs with 'Timestep too small' at ss and 0 C.
.options method=gear reltol=1e-4 trtol=3 rshunt=1e15

vsup vdd 0 pwl(0 0 10u {{vdd}})
vss vss 0 0
vmeas iout load 0
xcore vdd vss vss vss vss vss vss vdd vss vss iout itrim ihalf iref_core
xload load load vss vss sg13_lv_nmos w=2u l=4u

.control
save i(vmeas) {saves}
tran 0.5u {stop}u 0 4u uic
meas tran early avg i(vmeas) from={early}u to={early_end}u
meas tran late avg i(vmeas) from={late}u to={stop}u
echo "point_early = $&early"
echo "point_late = $&late"
{prints}
rusage time tranpoints rejected traniter
.endc
.end
"""


def subckt_devices(text, name):
    """(instance, drain, gate, source, nmos or pmos) of each MOS in subcircuit name; continuation lines joined."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x") and any(w.startswith("sg13_lv_") for w in words[1:7]):
            if len(words) < 6:
                raise MeasureError(f"coreop: short device line in {name}: {line}")
            model = next(w for w in words[1:7] if w.startswith("sg13_lv_"))
            devices.append((words[0].lower(), words[1], words[2], words[3], model[len("sg13_lv_"):]))
    if not devices:
        raise MeasureError(f"coreop: no subcircuit {name} with MOS devices in the netlist")
    return devices


def drain_end(devices, gate, end, inner_prefix):
    """The elements of a series stack that touch node end, whose other side is an inner node."""
    found = [(d[0], d[4]) for d in devices if d[2] == gate and (
        (d[1] == end and d[3].startswith(inner_prefix)) or (d[3] == end and d[1].startswith(inner_prefix)))]
    if not found:
        raise MeasureError(f"coreop: no element with gate {gate} between {end} and {inner_prefix}*")
    return found


def gated(devices, gate):
    return [(d[0], d[4]) for d in devices if d[2] == gate]


def leak_pct(gate_currents, channel_current):
    """Gate current drawn from a node as a share of what its branch delivers (channel plus gates)."""
    if channel_current <= 0:
        raise MeasureError(f"coreop: branch current {channel_current} is not positive")
    leak = sum(gate_currents)
    return 100.0 * leak / (channel_current + leak)


def parse_values(log, keys):
    values = {}
    for key in keys:
        found = re.search(rf"^{re.escape(key)} = (\S+)\s*$", log, re.M)
        if not found:
            raise MeasureError(f"coreop: {key} missing from the simulation log")
        try:
            values[key] = float(found[1])
        except ValueError:
            raise MeasureError(f"coreop: {key} = {found[1]} is not a number")
    return values


def main():
    folder, netlist, header_path = signoff_paths("coreop")
    header = header_path.read_text()
    try:
        text = netlist.read_text()
        blocks = {inst: subckt_devices(text, block) for inst, block in CORE_BLOCKS.items()}
        cell = blocks["xcell"]
        wanted = {
            "m5": [("xcell", *d) for d in drain_end(cell, "vb", "d5", "m5_")],
            "m6": [("xcell", *d) for d in drain_end(cell, "g", "fb", "m6_")],
            # M4's two strings are alike, so LVS leaves their inner nets unnamed in an extraction
            "m4": [("xbmul", *d) for d in drain_end(blocks["xbmul"], "vb", "vb", "")],
            # trim mirror's fb leg: its cascodes onto fb, and the mirror units under them, whose
            # headroom vcas sets as in every other leg
            "fb_leg": [("xdac", *d) for d in drain_end(blocks["xdac"], "vcas", "fb", "dfb")],
            "fb_units": [("xdac", *d) for d in drain_end(blocks["xdac"], "pg", "dfb", "vdd")],
            "vb_gates": [(inst, *d) for inst, devs in blocks.items() for d in gated(devs, "vb")],
            "fb_gates": [(inst, *d) for inst, devs in blocks.items() for d in gated(devs, "fb")],
        }
    except (OSError, MeasureError) as error:
        sys.exit(str(error))

    def vector(inst, name, kind, field):
        return f"@n.xcore.{inst}.{name}.nsg13_lv_{kind}[{field}]"

    saves, prints, keys = [], [], []
    for group, fields in (("m5", ("vsat", "ids")), ("m6", ("vsat", "ids")), ("m4", ("ids",)), ("fb_leg", ("vsat",)), ("fb_units", ("vsat",)),
                          ("vb_gates", ("ige",)), ("fb_gates", ("ige",))):
        for index, (inst, name, kind) in enumerate(wanted[group]):
            for field in fields:
                key = f"{group}_{index}_{field}"
                vec = vector(inst, name, kind, field)
                saves.append(vec)
                prints.append(f"meas tran {key} avg {vec} from={STOP_US - 10}u to={STOP_US}u\n"
                              f"echo \"{key} = $&{key}\"")
                keys.append(key)

    deck = DECK.format(header=header, netlist=netlist, root=ROOT, saves=" ".join(saves), stop=STOP_US,
                       early=STOP_US - 110, early_end=STOP_US - 100, late=STOP_US - 10, prints="\n".join(prints))
    try:
        log = run_deck(folder, "coreop", deck, "coreop")
        values = parse_values(log, ["point_early", "point_late"] + keys)
        late = values["point_late"]
        if abs(late) < 5e-9 or abs(values["point_early"] - late) > SETTLED * abs(late):
            raise MeasureError("coreop: IOUT has not settled or not started")

        def group(name, field):
            return [values[k] for k in keys if k.startswith(name + "_") and k.endswith("_" + field)]

        m5_margin = min(group("m5", "vsat"))
        m6_margin = min(group("m6", "vsat"))
        fb_leg_margin = min(group("fb_leg", "vsat"))
        fb_unit_margin = min(group("fb_units", "vsat"))
        vb_leak = leak_pct(group("vb_gates", "ige"), sum(abs(i) for i in group("m4", "ids")))
        fb_leak = leak_pct(group("fb_gates", "ige"), sum(abs(i) for i in group("m6", "ids")))
    except MeasureError as error:
        sys.exit(str(error))

    print(f"iout_na = {abs(late) * 1e9:.3f}")
    print(f"m5_margin_mv = {m5_margin * 1e3:.2f}")
    print(f"m6_margin_mv = {m6_margin * 1e3:.2f}")
    print(f"fb_leg_margin_mv = {fb_leg_margin * 1e3:.2f}")
    print(f"fb_unit_margin_mv = {fb_unit_margin * 1e3:.2f}")
    print(f"vb_leak_pct = {vb_leak:.3f}")
    print(f"fb_leak_pct = {fb_leak:.3f}")


if __name__ == "__main__":
    main()
