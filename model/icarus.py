"""The real-number model in Icarus: its parameter file, a ramp and a sine."""
import os
import re
import resource
import subprocess

import numpy as np

from measure import linearity
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "risa_model_tb.sv"), os.path.join(ROOT, "model", "risa_model.sv"),
           os.path.join(ROOT, "rtl", "risa_logic.sv")]

# valid rises on the fourth load after pd falls, which the testbench checks, so the first three
# conversions are dropped and every one after them must be valid.
WARMUP = 3
STEPS_PER_CODE = 64
SINE_CONVERSIONS = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 0.49


def write_parameters(path, parameters, taps, trips):
    lines = [f"{key} {value:.9e}" for key, value in parameters.items()]
    lines += [f"tap {k} {taps[k]:.9f}" for k in sorted(taps)]
    lines += [f"trip {k} {trips[k]:.9f}" for k in sorted(trips)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Model:
    def __init__(self, folder, parameter_file, seed):
        self.folder = folder
        self.parameter_file = parameter_file
        self.seed = seed
        self.cpu_s = 0.0
        self.simulation = os.path.join(folder, "risa_model.vvp")
        self._run(["iverilog", "-g2012", "-o", self.simulation, *SOURCES], "iverilog.log")

    def _run(self, command, log_name):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log_path = os.path.join(self.folder, log_name)
        with open(log_path, "w") as log:
            done = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        with open(log_path, errors="replace") as handle:
            text = handle.read()
        failed = re.search(r"(?im)^.*\b(error|fatal)\b.*$", text)
        if done.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit code {done.returncode}"
            raise MeasureError(f"{command[0]}: {reason}; see {log_path}")

    def _simulate(self, name, conversions, plusargs):
        record = os.path.join(self.folder, f"{name}_codes.txt")
        if os.path.exists(record):
            os.remove(record)
        self._run(["vvp", "-n", self.simulation, f"+risa_params={self.parameter_file}", f"+seed={self.seed}",
                   f"+conversions={conversions}", f"+out={record}", *plusargs], f"{name}.log")
        return linearity.read_codes(record, conversions, WARMUP)

    def ramp(self, low, high, lsb):
        """Transition levels T1 to T31 from a staircase of STEPS_PER_CODE levels a code from low to high."""
        step = lsb / STEPS_PER_CODE
        count = int(round((high - low) / step)) + 1
        _, codes = self._simulate("ramp", count + WARMUP, [
            "+stimulus=ramp", f"+start={low - WARMUP * step:.9f}", f"+step={step:.12f}"])
        return linearity.transition_levels(low, step, codes)

    def sine(self, vrefl, vrefh, aperture_s, tau_s):
        """SNDR of a coherent sine near Nyquist and near full scale.

        The input moves in steps of one sampler time constant over the six time constants
        before each sampling instant, so the held value is the sampler's RC response to a
        moving input there. Half-constant steps over eight constants gave 31.555 against
        31.561 dB (typical, seed 1) in twice the time.
        """
        tau_ns = tau_s * 1e9
        _, codes = self._simulate("sine", SINE_CONVERSIONS + WARMUP, [
            "+stimulus=sine", f"+center={(vrefh + vrefl) / 2:.9f}",
            f"+amplitude={SINE_AMPLITUDE * (vrefh - vrefl):.9f}", f"+cycles={SINE_CYCLES}", f"+record={SINE_CONVERSIONS}",
            f"+aperture_ns={aperture_s * 1e9:.6f}", f"+fine_ns={tau_ns:.6f}",
            f"+window_ns={6 * tau_ns:.6f}"])
        np.savetxt(os.path.join(self.folder, "codes_sine.csv"), codes, fmt="%d",
                   header=f"codes of {SINE_CONVERSIONS} conversions of a sine with {SINE_CYCLES} cycles")
        return linearity.sndr_db(codes, SINE_CYCLES)
