"""Frequency noise and jitter that the tail path puts on the oscillator, with the amplitude loop closed.

The loop is opened at the rectifier output: the oscillator's part comes from
transient runs with vtail forced, the amplifier's part from .ac and .noise with
the tank held at its common mode. The tail device's own channel noise comes
from .noise on the tail and enable devices at their settled bias, referred to
the tail gate. The PLL's filter, pump gain and oscillator gain are the model
bench's at the same corner, in the band that the search picks at 250 MHz. The
default solver stays, because KLU breaks .noise.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys

import numpy as np

from benches import model as model_bench
from benches import steps
from benches.spice import ROOT, SimulationError, read_log
from model import linear
from model.parameters import Parameters

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# process, passives, temperature, supply, first guess of the settled vtail
CORNERS = {
    "tt": ("tt", "typ", 27, 1.2, 0.47),
    "slow": ("ss", "wcs", 105, 1.14, 0.53),
    "fast": ("ff", "bcs", -40, 1.26, 0.42),
}

REFERENCE_HZ = 250e6
OSCILLATOR_HZ = steps.TARGET_HZ
MODEL_PARAMETERS = os.path.join(ROOT, "build", "signoff", "overquadclock.sim.model", "spec", "model", "{corner}",
                                "parameters.json")
# vtail step of the forced runs either side of the settled value
DELTA = 0.01
OFFSETS = (1e5, 1e6, 1e7)
BAND_LOW, BAND_HIGH = 1e4, 1e8


class Corner:
    def __init__(self, name, folder, aac, loop):
        self.name = name
        self.process, self.passives, self.temp, self.vdd, self.guess = CORNERS[name]
        self.loop = loop
        self.folder = os.path.join(os.path.abspath(folder), name)
        self.aac = aac
        os.makedirs(self.folder, exist_ok=True)
        shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), self.folder)

    def header(self, cells):
        lines = [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerRES.lib res_{self.passives}",
                 f".lib cornerCAP.lib cap_{self.passives}", f".temp {self.temp}"]
        for cell in cells:
            path = self.aac if cell == "aac" else os.path.join(ROOT, "circuits", cell + ".spice")
            lines.append(f".include {path}")
        return "\n".join(lines)

    def run(self, name, body, results, cells):
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(deck, "w") as handle:
            handle.write(f"{name}\n{self.header(cells)}\n{body}\n.end\n")
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT))
        completed = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(log, "w") as handle:
            handle.write(completed.stdout)
        if completed.returncode != 0:
            raise SimulationError(f"{deck}: ngspice exited with {completed.returncode}, see {log}")
        found = read_log(completed.stdout)
        missing = [key for key in results if key not in found]
        if missing:
            raise SimulationError(f"{deck}: no result for {', '.join(missing)}, see {log}")
        return found


OSCILLATOR = ("ptat", "aac", "vco", "coil", "capbank")
BIAS = ("ptat", "aac")


def forced_once(corner, vtail, preset):
    """Oscillator with vtail forced: frequency, rectified amplitude against the replica, tank common mode."""
    band = corner.loop["band"]
    bands = "\n".join(f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(5))
    body = f"""
.options method=trap
vdd vdd 0 {corner.vdd}
vpd pd 0 0
ven en 0 {corner.vdd}
vvctrl vctrl 0 {corner.loop["vctrl"]:.5f}
{bands}
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco en 0 tankp tankn open aac
xvco vdd 0 vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco
vforce vtail 0 {vtail:.5f}
vsink0 ib_cml0 0 0.5
vsink1 ib_cml1 0 0.5
vsink2 ib_cml2 0 0.5
xdivp tankp 0 cparasitic c=15f
xdivn tankn 0 cparasitic c=15f
xwtankp tankp 0 cparasitic c=10f
xwtankn tankn 0 cparasitic c=10f
ikick tankn tankp pulse(0 2m 0.1n 10p 10p 50p 1)
.ic v(xaac.mid)={preset:.5f} v(xaac.filt)={preset:.5f}
.control
set num_threads=1
tran 2.5p 30n
let tank = v(tankp) - v(tankn)
let common = (v(tankp) + v(tankn)) / 2
let detected = v(xaac.rect) - v(xaac.ref)
meas tran high max tank from=20n to=30n
meas tran low min tank from=20n to=30n
meas tran common avg common from=20n to=30n
meas tran detected avg detected from=20n to=30n
meas tran rectified avg v(xaac.rect) from=20n to=30n
meas tran filtered avg v(xaac.mid) from=20n to=30n
meas tran supply avg i(vdd) from=20n to=30n
meas tran drain avg v(xvco.tail) from=20n to=30n
meas tran foot avg v(xvco.foot) from=20n to=30n
meas tran first when tank=0 rise=60
meas tran last when tank=0 rise=140
print high low common detected rectified filtered supply drain foot first last
.endc
"""
    name = f"forced_{int(round(vtail * 1e4)):04d}"
    found = corner.run(name, body, ["high", "low", "common", "detected", "rectified", "filtered", "supply",
                                    "drain", "foot", "first", "last"], OSCILLATOR)
    if not 5e-9 < found["first"] < found["last"] < 30e-9:
        raise SimulationError(f"{name}: the tank is not oscillating in the measured window")
    return {"vtail": vtail, "frequency": 80 / (found["last"] - found["first"]),
            "amplitude": (found["high"] - found["low"]) / 2, "common": found["common"],
            "detected": found["detected"], "supply": -found["supply"],
            "rectified": found["rectified"], "filtered": found["filtered"], "drain": found["drain"],
            "foot": found["foot"]}


def forced(corner, vtail, preset):
    """The same, taken where no current flows into the filter.

    The 30 ns run is short against the filter's time constant, and a filter
    still charging pulls the rectifier off its settled value. Two presets of
    the filter, and a straight line through them, find the preset at which the
    filter stays put.
    """
    first = forced_once(corner, vtail, preset)
    first_error = first["filtered"] - first["rectified"]
    if abs(first_error) < 1e-3:
        return dict(first, preset=preset)
    # the filter's capacitor returns to the replica, which moves as the tank starts
    second_preset = preset - first_error
    second = forced_once(corner, vtail, second_preset)
    second_error = second["filtered"] - second["rectified"]
    if abs(second_error - first_error) < 1e-4:
        raise SimulationError(f"{corner.name}: the filter does not follow its preset at vtail {vtail:.4f} V")
    weight = -first_error / (second_error - first_error)
    point = {key: first[key] + weight * (second[key] - first[key]) for key in first}
    point["preset"] = preset + weight * (second_preset - preset)
    return point


TAIL_DEVICES = ("xtail", "xen")


def tail_stack(path=os.path.join(ROOT, "circuits", "vco.spice")):
    """The oscillator's tail and enable devices as its netlist has them (nodes tail, vtail, foot, en, vss)."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split("$")[0].split()
                if words and words[0] in TAIL_DEVICES:
                    if words[0] in found:
                        raise SimulationError(f"{path}: {words[0]} appears twice")
                    found[words[0]] = " ".join(words)
    except OSError as failure:
        raise SimulationError(f"{path}: cannot be read ({failure.strerror})") from None
    missing = [name for name in TAIL_DEVICES if name not in found]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    return "\n".join(found[name] for name in TAIL_DEVICES)


def open_loop(common, vtail, drain, analyses):
    """Bias and amplitude loop with the tank at its common mode and the rectifier output driven.

    A slow servo on the drive holds vtail at the given value, so the operating
    point is the settled one while the loop is open at every analysed frequency.
    """
    return f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
ven en 0 {{vdd}}
xptat vdd 0 pd ib_vco ib_aac ib_cml0 ib_cml1 ib_cml2 ptat
xaac vdd 0 ib_aac ib_vco en 0 tankp tankn vtail aac
vsink0 ib_cml0 0 0.5
vsink1 ib_cml1 0 0.5
vsink2 ib_cml2 0 0.5
vtankp tankp 0 {common:.5f}
vtankn tankn 0 {common:.5f}
* the oscillator's tail as the load on vtail, its drain at the settled mean
{tail_stack()}
vvss vss 0 0
vtaildrain tail 0 {drain:.5f}
vtarget target 0 {vtail:.5f}
eservo servo 0 vtail target 1000
rservo servo held 1g
cservo held 0 1
ebuffer drive 0 held 0 1
vdrive xaac.rect drive dc 0 ac 1
.control
set num_threads=1
op
let detected = v(xaac.rect) - v(xaac.ref)
let held = v(xaac.rect)
let replica = v(xaac.ref)
print detected held replica
{analyses}
.endc
"""


def amplifier_input(corner, common, vtail, drain):
    """Rectifier output minus replica that the amplifier needs to hold vtail."""
    body = open_loop(common, vtail, drain, "").replace("{vdd}", str(corner.vdd))
    return corner.run(f"input_{int(round(vtail * 1e4)):04d}", body, ["detected"], BIAS)["detected"]


def read_raw(path):
    """Names and values of an ngspice ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        if len(tokens) != points * (count + 1):
            raise ValueError(f"{len(tokens)} values for {points} points of {count} variables")
        data = np.zeros((points, count), dtype=complex)
        position = 0
        for point in range(points):
            if int(tokens[position]) != point:
                raise ValueError(f"point {point} is numbered {tokens[position]}")
            position += 1
            for k in range(count):
                parts = tokens[position].split(",")
                data[point, k] = float(parts[0]) + (1j * float(parts[1]) if len(parts) > 1 else 0)
                position += 1
    except (StopIteration, ValueError, IndexError) as failure:
        raise SimulationError(f"{path}: unreadable raw file ({failure})") from None
    if points < 2:
        raise SimulationError(f"{path}: {points} points")
    return names, data


DEVICE_TOTALS = ("nsg13_lv_pmos", "nsg13_lv_nmos", "nr1", "r1")


def check_sum(parts, total, where):
    """The devices' noise against ngspice's total, within 2 % at every frequency."""
    parts = np.asarray(parts, dtype=float)
    total = np.asarray(total, dtype=float)
    if parts.shape != total.shape or not np.all(total > 0) or not np.all(np.isfinite(parts)):
        raise SimulationError(f"no usable noise total {where}")
    worst = float(np.max(np.abs(parts / total - 1)))
    if worst > 0.02:
        raise SimulationError(f"the device noise {where} misses the total by up to {worst * 100:.1f} %")


def open_loop_noise(corner, common, vtail, drain):
    """Amplifier transfer from the rectifier output to vtail, and the open-loop noise on vtail by device."""
    analyses = """
ac dec 20 1k 1g
set filetype=ascii
write transfer.raw v(vtail)
noise v(vtail) vdrive dec 20 1k 1g 1
setplot noise1
write noise.raw all
"""
    body = open_loop(common, vtail, drain, analyses).replace("{vdd}", str(corner.vdd))
    point = corner.run("noise", body, ["detected", "held", "replica"], BIAS)
    names, transfer = read_raw(os.path.join(corner.folder, "transfer.raw"))
    frequency = transfer[:, 0].real
    gain = transfer[:, names.index("v(vtail)")]
    names, noise = read_raw(os.path.join(corner.folder, "noise.raw"))
    if not np.allclose(noise[:, 0].real, frequency, rtol=1e-6):
        raise SimulationError("the .ac and .noise frequency grids differ")
    devices = {}
    # the tail as a load: its channel noise goes into the drain source and is taken from its own deck
    load = np.zeros(len(frequency))
    for index, name in enumerate(names):
        parts = name.split(".")
        if name.startswith("onoise_") and len(parts) == 4 and parts[3] in DEVICE_TOTALS:
            devices[".".join(parts[1:3])] = noise[:, index].real ** 2
        elif name.startswith("onoise_") and len(parts) == 3 and parts[1] in TAIL_DEVICES and parts[2] in DEVICE_TOTALS:
            load += noise[:, index].real ** 2
    total = noise[:, names.index("onoise_spectrum")].real ** 2
    check_sum(sum(devices.values()) + load, total, "on vtail")
    # the rectifier devices are shorted by the drive; they carry the same noise as the replica and its sink
    devices["rectifier, as its replica"] = devices["xaac.xrep"] + devices["xaac.xsrep"]
    return frequency, gain, devices, (point["held"], point["replica"])


def tail_device_noise(corner, vtail, drain):
    """Channel noise of the tail and enable devices at the settled bias, referred to the tail gate.

    The drain sits at its mean over the oscillation and the current is read
    through a 1 ohm transresistance, so inoise is the noise that a source in
    series with the tail gate would need.
    """
    body = f"""
vvss vss 0 0
ven en 0 {corner.vdd}
vgate vtail 0 dc {vtail:.5f} ac 1
vdrain tail 0 {drain:.5f}
{tail_stack()}
hsense sense 0 vdrain 1
.control
set num_threads=1
op
let current = -i(vdrain)
let foot = v(foot)
print current foot
noise v(sense) vgate dec 20 1k 1g 1
setplot noise1
set filetype=ascii
write tail.raw all
.endc
"""
    point = corner.run("tail", body, ["current", "foot"], ())
    names, noise = read_raw(os.path.join(corner.folder, "tail.raw"))
    try:
        output = noise[:, names.index("onoise_spectrum")].real ** 2
        referred = noise[:, names.index("inoise_spectrum")].real ** 2
    except ValueError:
        raise SimulationError(f"{corner.folder}/tail.raw: no onoise_spectrum or inoise_spectrum") from None
    if np.any(referred <= 0):
        raise SimulationError("the tail's gate-referred noise is not positive")
    # squared transconductance, sense volts per gate volt
    gain = output / referred
    devices = {}
    for index, column in enumerate(names):
        parts = column.split(".")
        if column.startswith("onoise_") and len(parts) == 3 and parts[1] in TAIL_DEVICES and parts[2] in DEVICE_TOTALS:
            devices[parts[1]] = noise[:, index].real ** 2 / gain
    missing = [name for name in TAIL_DEVICES if name not in devices]
    if missing:
        raise SimulationError(f"{corner.folder}/tail.raw: no noise of {', '.join(missing)}")
    check_sum(sum(devices.values()), referred, "at the tail gate")
    return noise[:, 0].real, devices, {"current": point["current"], "foot": point["foot"],
                                       "transconductance": float(np.sqrt(gain[0]))}


def read_loop(path, vdd):
    """Filter, pulsed pump gain, band, lock voltage and oscillator gain at 250 MHz from the model bench's file."""
    try:
        parameters = Parameters.from_json(path)
    except ValueError as failure:
        raise SimulationError(str(failure)) from None
    if abs(parameters.vdd - vdd) > 1e-6:
        raise SimulationError(f"{path}: written at vdd {parameters.vdd:g} V, not the corner's {vdd:g} V")
    if parameters.divide != steps.DIVIDE:
        raise SimulationError(f"{path}: divides by {parameters.divide}, not {steps.DIVIDE}")
    values = (parameters.r1_ohm, parameters.c1_f, parameters.c2_f)
    # the same search, lock voltage and gains as the model bench's own loop figures
    used = model_bench.used_bands(parameters.tuning, vdd)
    points = [dict(point, r1=values[0], c1=values[1], c2=values[2])
              for point in model_bench.lock_points(parameters.tuning, used)]
    row = next(row for row in model_bench.loop_dynamics(points, parameters.pump) if row["reference"] == REFERENCE_HZ)
    return {"band": row["band"], "vctrl": row["vctrl"], "kvco": row["kvco"], "pump": row["pump_gain"],
            "r1": values[0], "c1": values[1], "c2": values[2], "divide": parameters.divide,
            "bandwidth": row["bandwidth"], "peaking": row["peaking"], "path": path}


def error_transfer(frequency, loop):
    """1 / (1 + G) of the PLL, from the oscillator's phase to the output's."""
    gain = linear.loop_gain(loop["pump"], loop["kvco"], loop["r1"], loop["c1"], loop["c2"], loop["divide"])
    return 1 / (1 + gain(frequency))


def phase_noise(frequency, gain_frequency, vtail_noise):
    """One-sided phase noise (rad^2/Hz) of the free oscillator from the noise density on vtail (V^2/Hz)."""
    return gain_frequency ** 2 * vtail_noise / np.asarray(frequency, dtype=float) ** 2


def locked_phase_noise(frequency, phase, loop):
    return phase * np.abs(error_transfer(frequency, loop)) ** 2


def integrate(frequency, density, low, high):
    """Integral of a density over low to high, trapezoids on a logarithmic grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not np.all(np.isfinite(density)):
        raise SimulationError("no usable density to integrate")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SimulationError(f"the grid does not cover {low:g} to {high:g} Hz in rising order")
    inside = frequency[(frequency > low) & (frequency < high)]
    x = np.log(np.concatenate(([low], inside, [high])))
    y = np.interp(x, np.log(frequency), density * frequency)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def jitter_seconds(frequency, phase, low=BAND_LOW, high=BAND_HIGH, oscillator_hz=OSCILLATOR_HZ):
    """Rms jitter from the one-sided phase noise density of the oscillator (rad^2/Hz).

    The divider keeps the jitter in seconds, so the oscillator's figure is the output's.
    """
    return np.sqrt(integrate(frequency, phase, low, high)) / (2 * np.pi * oscillator_hz)


def settled_point(corner):
    """The vtail at which the oscillator's detected amplitude equals what the amplifier needs."""
    centre, preset = corner.guess, 0.5
    for _ in range(4):
        points = []
        for vtail in (centre - DELTA, centre + DELTA):
            points.append(forced(corner, vtail, preset))
            preset = points[-1]["preset"]
        needed = [amplifier_input(corner, point["common"], point["vtail"], point["drain"]) for point in points]
        excess = [point["detected"] - want for point, want in zip(points, needed)]
        if excess[1] == excess[0]:
            break
        found = points[0]["vtail"] - excess[0] * 2 * DELTA / (excess[1] - excess[0])
        found = min(max(found, centre - 5 * DELTA), centre + 5 * DELTA)
        if abs(found - centre) <= DELTA / 2:
            return found, points
        centre = found
    raise SimulationError(f"{corner.name}: no settled vtail found near {corner.guess} V")


def estimate(corner):
    vtail, points = settled_point(corner)
    low, high = points
    gain_frequency = (high["frequency"] - low["frequency"]) / (high["vtail"] - low["vtail"])
    detector = (high["detected"] - low["detected"]) / (high["vtail"] - low["vtail"])
    settled = {key: np.interp(vtail, [low["vtail"], high["vtail"]], [low[key], high[key]])
               for key in ("common", "drain", "foot", "frequency", "amplitude", "supply")}
    frequency, amplifier, devices, held = open_loop_noise(corner, settled["common"], vtail, settled["drain"])
    tail_frequency, tail_devices, tail_point = tail_device_noise(corner, vtail, settled["drain"])
    if not np.allclose(tail_frequency, frequency, rtol=1e-6):
        raise SimulationError("the tail's .noise grid differs from the amplifier's")
    devices["tail device"] = tail_devices["xtail"]
    devices["enable device"] = tail_devices["xen"]

    loop = -amplifier * detector
    if loop[0].real <= 0:
        raise SimulationError(f"{corner.name}: the amplitude loop's gain at 1 kHz is not negative feedback")
    closing = np.abs(1 + loop) ** 2
    crossing = frequency[np.argmax(np.abs(loop) < 1)] if np.any(np.abs(loop) < 1) else float("nan")
    # a source in series with the tail gate is inside the amplitude loop, as the amplifier's noise is
    tail = {name: power / closing for name, power in devices.items()}
    vtail_noise = sum(tail.values())
    phase = phase_noise(frequency, gain_frequency, vtail_noise)
    locked = locked_phase_noise(frequency, phase, corner.loop)
    oscillator_hz = corner.loop["divide"] * REFERENCE_HZ
    jitter = jitter_seconds(frequency, locked, oscillator_hz=oscillator_hz)
    above = jitter_seconds(frequency, locked, 5e6, oscillator_hz=oscillator_hz)
    shares = {name: integrate(frequency, locked_phase_noise(frequency, phase_noise(frequency, gain_frequency, power),
                                                            corner.loop), BAND_LOW, BAND_HIGH)
              for name, power in tail.items()}
    total = sum(shares.values())
    result = dict(settled, vtail=vtail, held=held, gain_frequency=gain_frequency, detector=detector,
                  loop_gain=abs(loop[0]), crossing=crossing, jitter=jitter, jitter_above=above,
                  tail=tail_point, offsets={},
                  sources=sorted(((100 * share / total, name) for name, share in shares.items()), reverse=True)[:6])
    for offset in OFFSETS:
        k = int(np.argmin(np.abs(frequency - offset)))
        open_density = np.sqrt(sum(devices.values())[k])
        tail_density = np.sqrt(tail_devices["xtail"][k])
        closed_density = np.sqrt(vtail_noise[k])
        result["offsets"][offset] = (open_density, tail_density, closed_density, abs(gain_frequency) * closed_density,
                                     10 * np.log10(phase[k] / 2), 10 * np.log10(locked[k] / 2))
    return result


def report(name, loop, result):
    tail = result["tail"]
    lines = [f"{name}: loop from {loop['path']}",
             f"{name}: at {REFERENCE_HZ / 1e6:.0f} MHz band {loop['band']}, lock at {loop['vctrl']:.4f} V, "
             f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, pump {loop['pump'] * 1e3:.4f} fC/ps, R1 {loop['r1'] / 1e3:.3f} kohm, "
             f"C1 {loop['c1'] * 1e12:.3f} pF, C2 {loop['c2'] * 1e12:.4f} pF, bandwidth {loop['bandwidth'] / 1e6:.3f} MHz, "
             f"peaking {loop['peaking']:.3f} dB",
             f"{name}: vtail {result['vtail']:.4f} V, tank common mode {result['common']:.4f} V, "
             f"{result['frequency'] / 1e9:.4f} GHz, amplitude {result['amplitude']:.4f} V, supply {result['supply'] * 1e3:.3f} mA",
             f"{name}: held nodes filt {result['held'][0]:.5f} V and ref {result['held'][1]:.5f} V",
             f"{name}: tail drain {result['drain']:.4f} V and foot {result['foot']:.4f} V mean in the forced runs; "
             f"tail alone {tail['current'] * 1e3:.3f} mA, {tail['transconductance'] * 1e3:.2f} mS, foot {tail['foot']:.4f} V",
             f"{name}: frequency against vtail {result['gain_frequency'] / 1e9:.3f} GHz/V, detector {result['detector']:.3f} V/V, "
             f"amplitude loop gain {result['loop_gain']:.2f}, unity at {result['crossing'] / 1e3:.0f} kHz"]
    lines.append(f"{name}: offset, vtail open, tail device at its gate and vtail closed (nV/rtHz), frequency (Hz/rtHz), "
                 f"free and locked phase noise (dBc/Hz)")
    for offset, (opened, tail_density, closed, hertz, free, locked) in result["offsets"].items():
        lines.append(f"{name}:   {offset / 1e6:6.1f} MHz {opened * 1e9:8.1f} {tail_density * 1e9:8.1f} {closed * 1e9:8.1f} "
                     f"{hertz:9.1f} {free:7.1f} {locked:7.1f}")
    lines.append(f"{name}: jitter 10 kHz to 100 MHz through the built loop {result['jitter'] * 1e12:.3f} ps rms, "
                 f"above 5 MHz {result['jitter_above'] * 1e12:.3f} ps")
    lines.append(f"{name}: largest shares " + ", ".join(f"{source} {share:.0f} %" for share, source in result["sources"]))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(CORNERS))
    parser.add_argument("--aac", default=os.path.join(ROOT, "circuits", "aac.spice"))
    parser.add_argument("--parameters", default=MODEL_PARAMETERS,
                        help="the model bench's parameters at each corner, {corner} standing for its name")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "tail_noise"))
    options = parser.parse_args(arguments)
    failed = False
    spent = 0.0
    for name in options.corner:
        try:
            loop = read_loop(options.parameters.replace("{corner}", name), CORNERS[name][3])
            corner = Corner(name, options.folder, os.path.abspath(options.aac), loop)
            text = report(name, loop, estimate(corner))
        except SimulationError as failure:
            print(f"{name}: {failure}", file=sys.stderr)
            failed = True
            continue
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        text += f"\n{name}: ngspice CPU time {used.ru_utime + used.ru_stime - spent:.0f} s"
        spent = used.ru_utime + used.ru_stime
        print(text, flush=True)
        with open(os.path.join(options.folder, name, "tail_noise.txt"), "w") as handle:
            handle.write(text + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
