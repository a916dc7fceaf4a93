import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FC = 1e-15
NA = 1e-9
PULSE = 20e-9  # detector pulse length, as in the detector model

# CORE RUN
# The 15 fC pulse comes first, alone on the settled channel like the transistor run's, and the
# leakage then steps up for the baseline and for two pulses at 10 nA.
CORE_PULSES = [(15.0, 30e-6), (0.5, 40e-6), (1.0, 48e-6), (2.0, 56e-6), (4.0, 64e-6),
               (8.0, 72e-6), (2.0, 94e-6), (15.0, 100.5e-6)]
CORE_STEPS = [(80e-6, 1.0), (83e-6, 2.0), (86e-6, 6.0)]  # leakage added in nA, to 2, 4 and 10 nA
CORE_END = 107e-6
CORE_WINDOW = 6e-6
BASE_LEAKAGE = 1.0

# SHAPER RUN
# The core is at rest: charges into x through a 100 ns source, then DC steps out of x
SHAPER_PULSES = [(8.0, 30e-6), (16.0, 35e-6), (32.0, 40e-6), (64.0, 45e-6), (128.0, 50e-6),
                 (240.0, 55e-6)]
SHAPER_STEPS = [(60e-6, 16.0), (63e-6, 32.0), (66e-6, 96.0)]  # DC added out of x in nA, 16 to 144 nA
SHAPER_END = 69e-6
INJECTION_R = 100e3
INJECTION_C = 1e-12

# HOLDER RUN
# vout steps from its rest level, in volts: small steps of either sign, then g's slow rise
# under a large step up and a large step down
HOLDER_STEPS = [(5e-6, 3e-3), (55e-6, -3e-3), (105e-6, 0.2), (155e-6, -0.1)]
HOLDER_END = 205e-6
HOLDER_SOURCE = 10e3
HOLDER_SWEEP = (0.5e-3, 0.05e-3)  # span either side of the channel's rest offset, and step

# TRANSISTOR RUN
# Ten pulses at 100 kHz from the settled channel; the first gives the channel's gain
CHANNEL_CHARGE = 15.0
TRAIN_START = 1.5e-6
TRAIN_PERIOD = 10e-6
TRAIN_PULSES = 10
PEAK_WINDOW = 1.5e-6
BEFORE_PULSE = (1e-6, 0.05e-6)  # baseline window ahead of a pulse: its start and its end

# .noise runs: (leakage nA, extra detector capacitance pF)
NOISE_RUNS = [(1.0, 0.0), (1.0, 2.0), (3.0, 0.0), (10.0, 0.0)]
DETECTOR_PF = 2.0
NOISE_SWEEP = "dec 10 1k 100meg 1"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""


def train_starts():
    return [TRAIN_START + k * TRAIN_PERIOD for k in range(TRAIN_PULSES)]


def train_end():
    return train_starts()[-1] + PEAK_WINDOW


# SOURCES
def pwl(pulses, scale=1.0, steps=()):
    """PWL text of 20 ns pulses (charge in fC times scale, start) on DC steps (start, nA)."""
    times = {0.0}
    for _, start in pulses:
        times |= {start, start + 2e-9, start + 20e-9, start + 22e-9}
    for start, _ in steps:
        times |= {start, start + 200e-9}
    times = sorted(times)
    return " ".join(f"{t:.12g} {waveform_at(t, pulses, scale, steps):.6g}" for t in times)


def waveform_at(time, pulses, scale, steps):
    value = 0.0
    for charge, start in pulses:
        height = charge * FC / PULSE * scale
        edge = [(start, 0.0), (start + 2e-9, height), (start + 20e-9, height), (start + 22e-9, 0.0)]
        value += piecewise(time, edge)
    for start, added in steps:
        value += piecewise(time, [(start, 0.0), (start + 200e-9, added * NA)], hold=True)
    return value


def piecewise(time, points, hold=False):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1] if hold else 0.0


def levels(steps, edge=10e-9):
    """PWL text of voltage levels (start, volts), each reached in one edge."""
    points = ["0 0"]
    for start, level in steps:
        before = points[-1].split()[1]
        points += [f"{start:.9g} {before}", f"{start + edge:.9g} {level:.6g}"]
    return " ".join(points)


# DECKS
def preamble(title, header, netlist):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/spice/norsa.spice
.include {ROOT}/benches/detector.spice
.include {ROOT}/benches/driver.spice
.include {library}

* SUPPLIES AND CONTROLS
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vpd pdin 0 0
vrst rstin 0 0
vblf blfin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver
xblf blfin blf vddd driver
"""


def bias(k):
    return f"xbias{k} vdda 0 pd rst pd_a{k} pdb_a{k} boost_a{k} boost_b{k} vbn{k} vbp{k} norsa_bias\n"


def blocks(k, x, shaper_x, holder_x, holder_rst="rst"):
    """The channel's blocks as in spice/norsa.spice, with the core, shaper and holder on their own x."""
    return bias(k) + f"""xcorebias{k} vdda 0 vin{k} csa{k} rst rst pd_a{k} pdb_a{k} boost_a{k} boost_b{k} vbn{k} vbp{k} rsw{k} gsink{k} gload{k} vcn{k} vcp{k} norsa_core_bias
xcore{k} vdda 0 vin{k} vin{k} csa{k} {x} vgf{k} rsw{k} gsink{k} gload{k} vcn{k} vcp{k} norsa_core
xreplica{k} vdda 0 vrep{k} vgf{k} rst pd_a{k} pdb_a{k} vbn{k} vbp{k} gsink{k} gload{k} vcn{k} vcp{k} vrep{k} vgf{k} norsa_replica
xshaper{k} vdda 0 {shaper_x} {shaper_x} vrep{k} o{k} sh{k} pd_a{k} pdb_a{k} vbn{k} vbp{k} norsa_shaper
xbuffer{k} vdda 0 sh{k} vout{k} pd_a{k} pdb_a{k} vbn{k} vbp{k} norsa_buffer
xvbl{k} vdda 0 vbl{k} pd_a{k} norsa_vbl
xholder{k} vdda 0 vout{k} vbl{k} {holder_x} blf {holder_rst} rsw{k} pd_a{k} pdb_a{k} vbn{k} vbp{k} norsa_blh
cload{k} vout{k} 0 2p
"""


def held_core(k, leakage, charges, steps=(), extra_pf=0.0, ac=False):
    """Core whose x is held at vrep, and the shaper and holder on their own x with 4 pF in place of the Cc."""
    text = f"""
* CORE {k}, X HELD AT VREP
xdet{k} vin{k} detector il={leakage}n q1=0 q2=0
"""
    if charges or steps:
        text += f"iq{k} 0 vin{k} pwl({pwl(charges, steps=steps)})\n"
    if extra_pf:
        text += f"cextra{k} vin{k} 0 {extra_pf}p\n"
    if ac:
        text += f"iac{k} 0 vin{k} dc 0 ac 1\n"
    # the holder keeps the shaper's output at vbl as in the channel, apart from the core's current
    text += blocks(k, f"x{k}", f"xs{k}", f"xs{k}")
    text += f"""cxs{k} xs{k} 0 4p
* The source holds x at vrep and its current is the charge that the core delivers
vsense{k} x{k} xh{k} 0
ehold{k} xh{k} 0 vrep{k} 0 1
"""
    if ac:
        text += f"hout{k} nout{k} 0 vsense{k} 1\n"
    return text


def rest_deck(header, netlist):
    text = preamble("NORSA model, the channel at rest with the holder's current read", header, netlist)
    text += f"""
* CHANNEL
xdet vin1 detector il={BASE_LEAKAGE}n q1=0 q2=0
{blocks(1, "x1", "x1", "hx1")}vholder hx1 x1 0

.control
op
let rest_holder_na = i(vholder) * 1e9
let rest_x_v = v(x1)
let rest_vout_v = v(vout1)
let rest_vbl_v = v(vbl1)
echo "rest_holder_na = $&rest_holder_na"
echo "rest_x_v = $&rest_x_v"
echo "rest_vout_v = $&rest_vout_v"
echo "rest_vbl_v = $&rest_vbl_v"
.endc
.end
"""
    return text


def holder_bench(x_level, offset, steps=()):
    """The holder with its own bias and vbl, vout driven from vbl through a source resistance."""
    return bias(1) + f"""xvbl1 vdda 0 vbl1 pd_a1 norsa_vbl
* no core here, so the preset of the stored gates follows pd alone
xholder1 vdda 0 vout1 vbl1 x1 blf rst pd_a1 pd_a1 pdb_a1 vbn1 vbp1 norsa_blh
* x at the channel's rest level; the source's current is the holder's
vx x1 0 {x_level:.9g}
evbl nref 0 vbl1 0 1
voffset noffset nref {offset:.9g}
vstep nstep noffset pwl({levels(steps)})
rsource nstep vout1 {HOLDER_SOURCE:.6g}
cload1 vout1 0 2p
"""


def holder_sweep_deck(header, netlist, x_level, offset):
    span, step = HOLDER_SWEEP
    text = preamble("NORSA model, holder block run, DC sweep of vout about its rest", header, netlist)
    text += "\n* HOLDER\n" + holder_bench(x_level, offset)
    text += f"""
.control
dc voffset {offset - span:.9g} {offset + span + step / 2:.9g} {step:.9g}
wrdata holder_sweep.txt i(vx)
.endc
.end
"""
    return text


def holder_deck(header, netlist, x_level, offset):
    text = preamble("NORSA model, holder block run, steps of vout above and below its rest",
                    header, netlist)
    text += "\n* HOLDER\n" + holder_bench(x_level, offset, HOLDER_STEPS)
    text += f"""
.control
save i(vx) v(xholder1.g) v(vbl1) v(vout1)
tran 50n {HOLDER_END:.6g} 0 50n
wrdata holder.txt i(vx) v(xholder1.g) v(vbl1) v(vout1)
.endc
.end
"""
    return text


def core_deck(header, netlist):
    text = preamble("NORSA model, core block run with x held at vrep", header, netlist)
    text += held_core(1, BASE_LEAKAGE, CORE_PULSES, CORE_STEPS)
    text += f"""
.control
save i(vsense1)
option klu
tran 2n {CORE_END:.6g} 0 10n
wrdata core.txt i(vsense1)
.endc
.end
"""
    return text


def shaper_deck(header, netlist, holder_na):
    text = preamble("NORSA model, shaper and buffer block run with charge into x", header, netlist)
    text += f"""
* CHANNEL WITH X REACHABLE
* A running holder would cancel the DC steps out of x. It is held at its preset with its output
* on a copy of x, and a source feeds x the current that the holder gives it at rest.
vhrst hrstin 0 {{vddd}}
xhrst hrstin hrst vddd driver
xdet vin1 detector il={BASE_LEAKAGE}n q1=0 q2=0
{blocks(1, "x1", "x1", "hx1", "hrst")}ehcopy hx1 0 x1 0 1
iholder 0 x1 dc {holder_na:.9g}n

* INJECTION INTO X
* The charge leaves x through a 100 ns source, near the core's own rise, because a sharper edge
* makes the op amp's own slewing a large part of the large-swing error.
iinj nj 0 pwl({pwl(SHAPER_PULSES, steps=SHAPER_STEPS)})
cinj nj 0 {INJECTION_C:.6g}
rinj nj nk {INJECTION_R:.6g}
vsense1 x1 nk 0

.control
save i(vsense1) v(vout1)
option klu
tran 2n {SHAPER_END:.6g} 0 10n
wrdata shaper.txt i(vsense1) v(vout1)
.endc
.end
"""
    return text


def channel_deck(header, netlist):
    starts = train_starts()
    first, last = starts[0], starts[-1]
    before, gap = BEFORE_PULSE
    train = [(CHANNEL_CHARGE, start) for start in starts]
    text = preamble(f"NORSA model, the channel on transistors, {TRAIN_PULSES} pulses of "
                    f"{CHANNEL_CHARGE:g} fC at 1 nA, and its .noise", header, netlist)
    text += f"""
* CHANNEL
xdet vin detector il={BASE_LEAKAGE}n q1=0 q2=0
iq 0 vin pwl({pwl(train)})
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

* NOISE REFERENCE
* The channel's input noise, less the core's, gives the noise of the shaper and buffer
iac 0 vin dc 0 ac 1

.control
noise v(vout) iac {NOISE_SWEEP}
setplot noise1
wrdata noise{len(NOISE_RUNS) + 1}.txt inoise_spectrum
save v(vout)
* KLU breaks .noise, so it is chosen only after the noise run. A 5 ns largest step keeps the
* 15 fC height within 0.05% of a 2 ns run at tt.
option klu
tran 2n {train_end():.6g} 0 5n
meas tran rest avg v(vout) from={first - before:.6g} to={first - gap:.6g}
meas tran first_peak max v(vout) from={first:.6g} to={first + PEAK_WINDOW:.6g}
meas tran last_base avg v(vout) from={last - before:.6g} to={last - gap:.6g}
meas tran last_peak max v(vout) from={last:.6g} to={last + PEAK_WINDOW:.6g}
let channel_height_mv = (first_peak - rest) * 1e3
let train_last_height_mv = (last_peak - rest) * 1e3
let train_rest_v = rest
let train_last_base_v = last_base
echo "channel_height_mv = $&channel_height_mv"
echo "train_last_height_mv = $&train_last_height_mv"
echo "train_rest_v = $&train_rest_v"
echo "train_last_base_v = $&train_last_base_v"
.endc
.end
"""
    return text


def noise_deck(header, netlist):
    text = preamble("NORSA model, .noise of the core with x held at vrep", header, netlist)
    for k, (leakage, extra) in enumerate(NOISE_RUNS, 1):
        text += held_core(k, leakage, (), extra_pf=extra, ac=True)
    text += "\n.control\n"
    for k in range(1, len(NOISE_RUNS) + 1):
        text += f"""noise v(nout{k}) iac{k} {NOISE_SWEEP}
setplot noise{2 * k - 1}
wrdata noise{k}.txt inoise_spectrum
"""
    text += ".endc\n.end\n"
    return text
