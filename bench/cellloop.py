#!/usr/bin/env python3
"""Return ratio of the loop of M6, the follower and g, broken in M6's drain lead."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from coreop import drain_end, parse_values, subckt_devices  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_run import run_deck, signoff_paths  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SETTLE_DECK = """* closed core settling on a supply ramp
{header}
.include {netlist}
.include {root}/netlist/iref_core.spice

vramp vddc 0 pwl(0 0 10u {{vdd}})
vss vss 0 0
vmeasc ioutc loadc 0
xcore vddc vss vss vss vss vss vss vddc vss vss ioutc itrimc ihalfc iref_core
xloadc loadc loadc vss vss sg13_lv_nmos w=2u l=4u

.options method=gear reltol=1e-4 trtol=3 rshunt=1e12
.save i(vmeasc) v(xcore.pb) v(xcore.vb) v(xcore.pg) v(xcore.fb) v(xcore.g)

.control
tran 0.5u 300u 0 4u uic
meas tran settled_pb avg v(xcore.pb) from=290u to=300u
meas tran settled_vb avg v(xcore.vb) from=290u to=300u
meas tran settled_pg avg v(xcore.pg) from=290u to=300u
meas tran settled_fb avg v(xcore.fb) from=290u to=300u
meas tran settled_g avg v(xcore.g) from=290u to=300u
meas tran settled_iout avg i(vmeasc) from=290u to=300u
echo "tran_iout = $&settled_iout"
echo "hold_pb = $&settled_pb"
echo "guess_vb = $&settled_vb"
echo "guess_pg = $&settled_pg"
echo "hold_fb = $&settled_fb"
echo "guess_g = $&settled_g"
rusage time tranpoints rejected traniter
.endc
.end
"""

PROBE_DECK = """* cell loop broken in M6's drain lead
{header}
.include {netlist}
{probe}

* M6's drain leaves the cell on d6, held by a source, and vlead measures its current. fb is
* held at DC through an inductor and free at AC, so the test current into fb returns through
* vlead alone, and T = i(vlead) / itest. With the drain lead open the cell loop is positive and
* high (fb integrates the trim mirror's current), so T starts near -8 and the margin is taken
* against -1 at the unity crossing. As in the stability bench, sources hold pb, fb and M6's
* drain at the closed core's settled voltages, which also seed the operating point, so that no
* DC solve has to find the running state. This copy carries no start-up (its kick gates rest at
* VSS once the core runs).
vss vss 0 0
vsup vdd 0 {{vdd}}
vcode c5 0 {{vdd}}
vmeas iout load 0
xload load load vss vss sg13_lv_nmos w=2u l=4u
xbmul vdd vss vb pb pd bmul
vpb pb 0 {hold_pb}
vpd pd 0 {hold_pb}
xcell vdd vss vb pg fb g d6 stcell_probe
xdac vdd vss pg fb vss vss vss vss vss c5 vss vss iout itrim ihalf trimdac
vlead lead d6 0
vdrain lead 0 {hold_fb}
lhold fb fbhold 1e9
vfb fbhold 0 {hold_fb}
itest 0 fb dc 0 ac 1

.nodeset v(vb)={guess_vb} v(pg)={guess_pg} v(g)={guess_g}
* rshunt 1e12 as in the stability bench: with 1e15 the held operating point at ff and 0 C
* did not converge (IOUT 0.35% lower in the closed copy's run with 1e15)
.options method=gear reltol=1e-4 trtol=3 rshunt=1e12
.save i(vlead)

.control
* the ac analysis solves its own operating point, which the load's drain current still holds
ac dec 40 1 100meg
wrdata cellloop.dat real(i(vlead)) imag(i(vlead))
let op_iout = @n.xload.nsg13_lv_nmos[ids]
echo "op_iout = $&op_iout"
rusage time tranpoints rejected traniter
.endc
.end
"""


def probe_subckt(text):
    """stcell as stcell_probe, with the drain-end elements of M6 moved from fb to a new port d6."""
    found = re.search(r"^\.subckt stcell (.*?)$(.*?)^\.ends stcell\s*$", text, re.M | re.S)
    if not found:
        raise MeasureError("cellloop: no subcircuit stcell in the netlist")
    ports, body = found[1].split(), found[2]
    if "fb" not in ports or "g" not in ports:
        raise MeasureError("cellloop: stcell has no ports fb and g")
    names = {name for name, _ in drain_end(subckt_devices(text, "stcell"), "g", "fb", "m6_")}
    lines, moved = [], 0
    for line in body.strip("\n").split("\n"):
        words = line.split()
        if words and words[0].lower() in names:
            for position in (1, 3):
                if words[position] == "fb":
                    words[position] = "d6"
                    moved += 1
            line = " ".join(words)
        lines.append(line)
    if moved != len(names):
        raise MeasureError("cellloop: an M6 drain-end element has no fb terminal on one line")
    return "\n".join([f".subckt stcell_probe {' '.join(ports)} d6"] + lines + [".ends stcell_probe"])


def probe_deck(header, netlist, probe, settle_log):
    """The probe copy's deck, held at the voltages that the settling run printed, and its IOUT."""
    values = parse_values(settle_log, ["tran_iout", "hold_pb", "guess_vb", "guess_pg", "hold_fb", "guess_g"])
    held = {name: f"{value:.10g}" for name, value in values.items() if name != "tran_iout"}
    return PROBE_DECK.format(header=header, netlist=netlist, probe=probe, **held), values["tran_iout"]


def main():
    folder, netlist, header_path = signoff_paths("cellloop")
    try:
        probe = probe_subckt(netlist.read_text())
        header = header_path.read_text()
        log = run_deck(folder, "cellloop_settle", SETTLE_DECK.format(header=header, netlist=netlist, root=ROOT),
                       "cellloop")
        deck, tran_iout = probe_deck(header, netlist, probe, log)
        values = parse_values(run_deck(folder, "cellloop", deck, "cellloop"), ["op_iout"])
        values["tran_iout"] = tran_iout
        if abs(values["op_iout"] - values["tran_iout"]) > 0.02 * abs(values["tran_iout"]) or abs(values["tran_iout"]) < 30e-9:
            raise MeasureError("cellloop: the probe copy's operating point is not the running state")
        freqs, real, imag = measure.read_columns(folder / "cellloop.dat", 2)
        margin, crossing = measure.phase_margin_deg(freqs, [complex(a, b) for a, b in zip(real, imag)])
    except (OSError, MeasureError) as error:
        sys.exit(str(error))
    print(f"pm_deg = {margin:.2f}")
    print(f"crossing_khz = {crossing / 1e3:.2f}")
    print(f"iout_na = {values['tran_iout'] * 1e9:.3f}")


if __name__ == "__main__":
    main()
