"""Block simulations for the model."""

import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(Exception):
    pass


# the converter as the tail driver: leaves wired as in rajvga.spice, probes on the master and both summing nodes
CONVERTER = """\
Xbias vdd 0 ibias ic ia ib ivc ivi iref1 iref2 vgexp vgcd ilimhi ilimlo isv1 isv2 rajvga_bias
Xcore vdd 0 ia ib ivc sab_core scd_core rajvga_core
Xexpmir vdd 0 sab scd iexp dexp vgexp vgexp vgcd vgcd rajvga_expmir
Vprobe_exp iexp sab 0
Vprobe_sab sab sab_core 0
Vprobe_scd scd scd_core 0
Xtmux vdd 0 tm vgexp dexp outp_i outn_i outp outn tpad vcg vcg rajvga_tmux
Vvc vc_s 0 {vcref}
"""

# I_i from the bench in place of the transconductor, whose output is held at ia's level
CONVERTER_DRIVEN = CONVERTER + """\
Xvi vdd 0 vc vcref vi_out ivi ilimhi ilimlo rajvga_vi
Vhold vi_out 0 {hold}
Iin 0 ia DC 0
"""

INPUT = """\
Vcm cm 0 0.75
Vinp inp_s cm DC 0 AC 0.5
Vinn inn_s cm DC 0 AC -0.5
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn inn_s inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
"""

# gain1 loaded by gain2, whose outputs see their own loads
GAIN1 = """\
Xgain1 vdd 0 inp inn mid_p mid_n vgexp iref1 ofs1_p ofs1_n rajvga_gain1
Xservo1 vdd 0 mid_p mid_n isv1 ofs1_p ofs1_n rajvga_servo1
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
"""

# gain2 and its loads, gain1 idle on the input common mode so that the bias sees its usual loads
GAIN2 = """\
Xgain1 vdd 0 cm cm g1_p g1_n vgexp iref1 g1_dp g1_dn rajvga_gain1
Xservo1 vdd 0 g1_p g1_n isv1 g1_dp g1_dn rajvga_servo1
Vcm cm 0 0.75
Xgain2 vdd 0 mid_p mid_n outp_i outn_i vgexp iref2 ofs2_p ofs2_n rajvga_gain2
Xload vdd 0 outp_i outn_i senp senn rajvga_load
Xservo2 vdd 0 senp senn isv2 ofs2_p ofs2_n rajvga_servo2
"""

DECKS = {}

DECKS["vi"] = CONVERTER + """\
Xvi vdd 0 vc vcref vi_out ivi ilimhi ilimlo rajvga_vi
Vprobe_ii vi_out ia 0
Xload vdd 0 outp_i outn_i senp senn rajvga_load

.control
set num_threads=1
set wr_singlescale
let vref = @vvcref[dc]
let top = @vdd[dc]
dc vvc 0 $&top 0.005
let x = v(vc_s) - vref
let current = i(vprobe_ii)
let level = v(ia)
wrdata vi.txt x current level
.endc
"""

DECKS["converter"] = CONVERTER_DRIVEN + """\
Xload vdd 0 outp_i outn_i senp senn rajvga_load

.control
set num_threads=1
set wr_singlescale
dc iin -0.9u 0.9u 0.05u
let master = i(vprobe_exp)
let difference = i(vprobe_sab) - i(vprobe_scd)
let dcterm = i(vprobe_scd)
wrdata converter.txt master difference dcterm
.endc
"""

# gain1 against I_i
DECKS["gain1"] = CONVERTER_DRIVEN + INPUT + GAIN1 + """\

.control
set num_threads=1
let steps = vector({steps})
let k = 0
while k < {steps}
  let drive = {low} + k * {step}
  alter iin dc = $&drive
  op
  let master = i(vprobe_exp)
  let level = (v(mid_p) + v(mid_n)) / 2
  echo "op $&k $&drive $&master $&level"
  ac lin 1 1k 1k
  let gain = db(v(mid_p) - v(mid_n))
  echo "ac $&k $&gain"
  let k = k + 1
end
.endc
"""

# gain2 against I_i, its inputs held at the interstage level that gain1 gives at the same I_i
DECKS["gain2"] = CONVERTER_DRIVEN + GAIN2 + """\
Vmidp mid_p 0 DC 0.3 AC 0.5
Vmidn mid_n 0 DC 0.3 AC -0.5

.control
set num_threads=1
compose levels values {levels}
let k = 0
while k < {steps}
  let drive = {low} + k * {step}
  let level = levels[k]
  alter iin dc = $&drive
  alter vmidp dc = $&level
  alter vmidn dc = $&level
  op
  let master = i(vprobe_exp)
  echo "op $&k $&drive $&master $&level"
  ac lin 1 1k 1k
  let gain = db(v(outp) - v(outn))
  let mux = db(v(outp) - v(outn)) - db(v(outp_i) - v(outn_i))
  echo "ac $&k $&gain $&mux"
  let k = k + 1
end
.endc
"""

# the whole chain's AC gain, vc stepped up from origin
DECKS["chain"] = INPUT + """\
.include {root}/rajvga.spice
Vvc vc_s 0 {vcref}
X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.control
set num_threads=1
let vref = @vvcref[dc]
let k = 0
while k < {steps}
  let vset = {origin} + k * {step}
  let x = vset - vref
  alter vvc dc = $&vset
  ac lin 1 1k 1k
  let gain = db(v(outp) - v(outn))
  echo "ac $&k $&x $&gain"
  let k = k + 1
end
.endc
"""


# records only: input-referred noise of each cell at one I_i
DECKS["gain1_noise"] = CONVERTER_DRIVEN + GAIN1 + """\
Vcm cm 0 0.75
Vin inp_s cm DC 0 AC 1
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0

.control
set num_threads=1
set wr_singlescale
alter iin dc = {drive}
noise v(mid_p, mid_n) vin dec 20 10 100k
setplot noise1
wrdata gain1_noise.txt inoise_spectrum
.endc
"""

DECKS["gain2_noise"] = CONVERTER_DRIVEN + GAIN2 + """\
Vmidp mid_p 0 DC {level} AC 1
Vmidn mid_n 0 DC {level}

.control
set num_threads=1
set wr_singlescale
alter iin dc = {drive}
noise v(outp, outn) vmidp dec 20 10 100k
setplot noise1
wrdata gain2_noise.txt inoise_spectrum
.endc
"""

# the whole chain's .noise at the top of the span, as the noise bench runs it
DECKS["chain_noise"] = """\
.include {root}/rajvga.spice
Vcm cm 0 0.75
Vin inp_s cm DC 0 AC 1
XRinp inp_s inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref+0.2}
X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

.control
set num_threads=1
set wr_singlescale
noise v(outp, outn) vin dec 20 10 100k
setplot noise1
wrdata chain_noise.txt inoise_spectrum
.endc
"""

# each cell with its DC servo's sense inputs tied together: the servo then holds its corrector near balance, as
# in use, but no longer takes the DC of the output away, so a DC sweep shows the cell's own transfer
GAIN1_SERVO_HELD = GAIN1.replace("Xservo1 vdd 0 mid_p mid_n ", "Xservo1 vdd 0 mid_p mid_p ")
GAIN2_SERVO_HELD = GAIN2.replace("Xservo2 vdd 0 senp senn ", "Xservo2 vdd 0 senp senp ")
assert GAIN1_SERVO_HELD != GAIN1 and GAIN2_SERVO_HELD != GAIN2

# records only: each cell's DC transfer, differential input swept about its common mode
DECKS["gain1_dc"] = CONVERTER_DRIVEN + GAIN1_SERVO_HELD + """\
Vcm cm 0 0.75
Vinp inp cm DC 0
Einn inn cm inp cm -1

.control
set num_threads=1
set wr_singlescale
alter iin dc = {drive}
dc vinp -0.5 0.5 0.005
let input = 2 * (v(inp) - v(cm))
let output = v(mid_p) - v(mid_n)
wrdata gain1_dc.txt input output
.endc
"""

DECKS["gain2_dc"] = CONVERTER_DRIVEN + GAIN2_SERVO_HELD + """\
Vlevel mid 0 {level}
Vmidp mid_p mid DC 0
Emidn mid_n mid mid_p mid -1

.control
set num_threads=1
set wr_singlescale
alter iin dc = {drive}
dc vmidp -0.5 0.5 0.005
let input = 2 * (v(mid_p) - v(mid))
let output = v(outp) - v(outn)
wrdata gain2_dc.txt input output
.endc
"""

def deck_text(name, **values):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run the model through signoff")
    body = DECKS[name]
    values = {"root": ROOT, "vcref": "{vcref}", **values}
    for key, value in values.items():
        body = body.replace("{" + key + "}", str(value))
    # Every operating point of these blocks ends in gmin stepping, so direct Newton is cut short and skipped
    # before it. The points converge to the same tolerances. ngspice runs .noise only with its default solver.
    solver = "" if re.search(r"^noise ", body, re.M) else " klu"
    return (f"* rajvga model block {name}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/benches/pins.spice\n.options itl2=10 noopiter{solver}\n" + body + ".end\n")


def simulate(name, folder, **values):
    """Run one block deck in folder; return ngspice's standard output."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(name, **values))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "singular matrix" in lowered or "no convergence" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return result.stdout


def echoed(output, tag, columns, rows):
    """Rows echoed as 'tag k v1 v2 ...', in step order, exactly rows of them."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 2:
            raise SimulationError(f"'{tag}' row with {len(fields) - 2} values, {columns} expected: {line.strip()!r}")
        try:
            index = int(float(fields[1]))
            found[index] = [float(value) for value in fields[2:]]
        except ValueError:
            raise SimulationError(f"unreadable '{tag}' row: {line.strip()!r}")
    if sorted(found) != list(range(rows)):
        raise SimulationError(f"'{tag}' rows {sorted(found)}, steps 0 to {rows - 1} expected")
    table = np.array([found[index] for index in range(rows)])
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"'{tag}' rows hold nan or inf")
    return table


def written(folder, name, columns):
    """A wrdata table (wr_singlescale): the scale, then columns values."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise SimulationError(f"{name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != columns + 1 or len(table) < 3:
        raise SimulationError(f"{name}: {table.shape[1]} columns and {len(table)} rows")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{name} holds nan or inf")
    return table
