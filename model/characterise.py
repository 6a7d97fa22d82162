"""Lilbeat model: fit to the transistors at one corner and compare the noise."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lbmeas import benchdata, measure, modelfit, raw  # noqa: E402

F_LOW, F_HIGH = 0.5, 150.0
SOURCE_OHMS = 2 * 10e3
OSDI = ROOT / "build" / "model" / "lilbeat.osdi"

FIXTURE_SUPPLIES = """
* supplies and reference at AVDD/2 through 10 ohm
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VREF refs 0 {vdd/2}
RREF refs ref 10

* differential source at mid-supply, 10 kOhm electrodes
VCM cm 0 {vdd/2}
VD inps cm dc 0 ac 1
VZ inns cm dc 0
RSP inps inp 10k
RSN inns inn 10k

* load
CLOAD out 0 20p
RLOAD out 0 1meg
"""

TRANSISTOR_DECK = """Lilbeat transistors for the model fit

.include "{header}"
.include "{netlist}"
.include "{root}/src/lilbeat_core.sp"
{fixture}
XCORE avdd 0 dvdd inp inn ref out bias_en rel lilbeat_core
VBEN bias_en 0 {{dvdd}}
VREL rel 0 {{dvdd}}

* start Newton powered down (design review R16)
.nodeset v(xcore.xlsb.y)={{vdd}} v(xcore.xlsr.y)={{vdd}} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={{vdd}} v(xcore.relh)=0 v(xcore.relhb)={{vdd}}
.nodeset v(xcore.xa1.vbp)={{vdd}} v(xcore.xa1.vbd)={{vdd}} v(xcore.xa1.vbnc)=0 v(xcore.xa1.nbp)=0 v(xcore.xa1.nbd)=0
.nodeset v(xcore.xa2.vbp)={{vdd}} v(xcore.xa2.vbd)={{vdd}} v(xcore.xa2.vbnc)=0 v(xcore.xa2.nbp)=0 v(xcore.xa2.nbd)=0
.nodeset v(xcore.xa3.vbp)={{vdd}} v(xcore.xa3.vbd)={{vdd}} v(xcore.xa3.vbnc)=0 v(xcore.xa3.nbp)=0 v(xcore.xa3.nbd)=0

* default sparse solver, because ngspice 45 runs no noise analysis with KLU

.control
set num_threads=1

* settle powered down and take its current
alter vben dc = 0
alter vrel dc = 0
optran 1 1 1 0.1u 200u 0
op
let ipd_na = -1e9 * (i(vavdd) + i(vdvdd))
echo "transistor_ipd_na = $&ipd_na"

* wake through a transient
* 100 us, where the noise bench takes 200 us for its points near ground; at mid-supply the two
* agree to 1e-5 of the supply current and the noise. ngspice runs that transient again from the
* nodesets for every analysis, so the ac run keeps its own operating point (keepopinfo) for the
* current and offset instead of paying for a separate op.
let dv = @vdvdd[dc]
alter vben dc = $&dv
alter vrel dc = $&dv
option keepopinfo
optran 0 0 0 0.1u 100u 0

* differential response
ac dec 10 1 10meg
write {folder}/transistor_ac.raw v(out) v(ref)
setplot previous
let idd_ua = -1e6 * i(vavdd)
let offset_mv = 1000 * (v(out) - v(ref))
echo "transistor_idd_ua = $&idd_ua"
echo "transistor_offset_mv = $&offset_mv"

* input noise
noise v(out) vd lin 300 {f_low} {f_high}
let total_uv = 1e6 * inoise_total
echo "transistor_inoise_total_uv = $&total_uv"
setplot previous
write {folder}/transistor_noise.raw
.endc
.end
"""

MODEL_DECK = """Lilbeat behavioural model at the fitted parameters

.include "{header}"
{fixture}
VEN en 0 {{dvdd}}
NAMP inp inn out ref avdd 0 en lilbeat_fit
.model lilbeat_fit lilbeat gain={gain:.6e} pole1={pole1:.6e} pole2={pole2:.6e}
+ en_white={en_white:.6e} en_flicker={en_flicker:.6e} idd={idd:.6e} ipd={ipd:.6e}
+ en_half={en_half:.6e}

.control
pre_osdi {osdi}
set num_threads=1

* awake
op
let idd_ua = -1e6 * i(vavdd)
echo "model_idd_ua = $&idd_ua"
ac dec 20 1 10meg
write {folder}/model_ac.raw v(out) v(ref)
noise v(out) vd lin 300 {f_low} {f_high}
let total_uv = 1e6 * inoise_total
echo "model_inoise_total_uv = $&total_uv"
setplot previous
write {folder}/model_noise.raw

* powered down
alter ven dc = 0
op
let ipd_na = -1e9 * i(vavdd)
let out_ref_mv = 1000 * (v(out) - v(ref))
echo "model_ipd_na = $&ipd_na"
echo "model_out_ref_pd_mv = $&out_ref_mv"
.endc
.end
"""

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"\bnan\b|singular matrix|no such vector", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run failed or printed an error."""


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through signoff")
    return value


def simulate(folder, name, text):
    """Run one deck in batch mode; return its echoed figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = FAILURE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({cause}), see {log}")
    print(f"{name}: {time.time() - started:.0f} s")
    return {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def differential_response(path):
    plot = raw.read_one(path)
    return np.real(plot.scale), plot["out"] - plot["ref"]


def noise_density(path):
    plot = raw.read_one(path, "noise")
    return np.real(plot.scale), np.abs(np.real(plot["inoise_spectrum"]))


def check_band(freq):
    """The noise sweep must cover the whole band, since ngspice integrates only what it swept."""
    if abs(freq[0] - F_LOW) > 1e-6 or abs(freq[-1] - F_HIGH) > 1e-6:
        raise measure.MeasureError(f"noise swept {freq[0]:g} to {freq[-1]:g} Hz, not {F_LOW:g} to {F_HIGH:g} Hz")


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = environment_value("SIGNOFF_HEADER")
    netlist = environment_value("SIGNOFF_NETLIST")
    celsius = float(environment_value("SIGNOFF_TEMP"))
    dvdd = float(environment_value("SIGNOFF_DVDD"))
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; run make model")
    fixture = FIXTURE_SUPPLIES
    band = {"f_low": F_LOW, "f_high": F_HIGH, "folder": folder}

    # simulate the transistors
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: transistor run")
    transistor = simulate(folder, "transistors", TRANSISTOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, fixture=fixture, **band))
    for key in ("transistor_idd_ua", "transistor_ipd_na", "transistor_offset_mv",
                "transistor_inoise_total_uv"):
        if key not in transistor:
            raise SimulationError(f"the transistor run printed no {key}")
    if abs(transistor["transistor_offset_mv"]) > 100:
        raise SimulationError("the transistor amplifier is not at its operating point")

    # fit gain, poles and noise
    freq, response = differential_response(folder / "transistor_ac.raw")
    gain, pole1, pole2 = modelfit.fit_response(freq, response)
    noise_freq, density = noise_density(folder / "transistor_noise.raw")
    floor_sq = modelfit.resistor_noise_sq(SOURCE_OHMS, celsius)
    en_white, en_flicker = modelfit.fit_noise(noise_freq, density, floor_sq)
    check_band(noise_freq)
    transistor_rms = 1e-6 * transistor["transistor_inoise_total_uv"]
    print(f"transistor_gain = {np.abs(response[0]):.5f}")
    print(f"transistor_bandwidth_hz = {modelfit.bandwidth(freq, response):.4g}")
    print(f"transistor_vin_rms_uv = {1e6 * transistor_rms:.4f}")
    print(f"transistor_idd_ua = {transistor['transistor_idd_ua']:.3f}")
    print(f"transistor_ipd_na = {transistor['transistor_ipd_na']:.3f}")
    print(f"fit_pole1_hz = {pole1:.4g}")
    print(f"fit_pole2_hz = {pole2:.4g}")
    print(f"fit_en_white_nv = {1e9 * en_white:.3f}")
    print(f"fit_en_flicker_1hz_nv = {1e9 * en_flicker:.3f}")
    fitted = np.sqrt(floor_sq + en_white ** 2 + en_flicker ** 2 / noise_freq)
    print(f"fit_density_err_db = {np.max(np.abs(20 * np.log10(fitted / density))):.3f}")

    # simulate the model at the fitted parameters
    print("model run")
    model = simulate(folder, "model", MODEL_DECK.format(
        header=header, fixture=fixture, osdi=OSDI, gain=gain, pole1=pole1, pole2=pole2,
        en_white=en_white, en_flicker=en_flicker, idd=1e-6 * transistor["transistor_idd_ua"],
        ipd=1e-9 * transistor["transistor_ipd_na"], en_half=dvdd / 2, **band))
    for key in ("model_idd_ua", "model_ipd_na", "model_out_ref_pd_mv", "model_inoise_total_uv"):
        if key not in model:
            raise SimulationError(f"the model run printed no {key}")
    model_freq, model_response = differential_response(folder / "model_ac.raw")
    model_noise_freq, model_density = noise_density(folder / "model_noise.raw")
    check_band(model_noise_freq)
    model_rms = 1e-6 * model["model_inoise_total_uv"]
    print(f"model_density_err_db = {np.max(np.abs(20 * np.log10(model_density / density))):.3f}")

    # report the model's own figures
    print(f"model_gain = {np.abs(model_response[0]):.5f}")
    print(f"model_bandwidth_hz = {modelfit.bandwidth(model_freq, model_response):.4g}")
    print(f"model_vin_rms_uv = {1e6 * model_rms:.4f}")
    print(f"model_idd_ua = {model['model_idd_ua']:.3f}")
    print(f"model_ipd_na = {model['model_ipd_na']:.3f}")
    print(f"model_out_ref_pd_mv = {model['model_out_ref_pd_mv']:.4f}")
    print(f"noise_err_db = {modelfit.noise_error_db(model_rms, transistor_rms):.4f}")


def run():
    try:
        return benchdata.run(main)
    except (SimulationError, raw.RawError, measure.MeasureError) as error:
        print(f"model bench failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(run())
