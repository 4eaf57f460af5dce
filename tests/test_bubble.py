"""One bubble in the thermometer code gives the code that the circuit's decoder gives."""
import re
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
LSB = 0.025


def parameters(path, trips):
    lines = ["vdd 1.8", "vrefl 0.5", "tau_s 10e-9", "aperture_s 0.6e-9", "t0_p_s 5e-9", "tau_p_s 1e-9",
             "t0_n_s 3e-9", "tau_n_s 0.5e-9", "noise_v 0"]
    for k in range(1, 32):
        lines += [f"tap {k} {0.5 + k * LSB}", f"trip {k} {trips[k]}"]
    path.write_text("\n".join(lines) + "\n")


def test_bubble_at_mid_scale_reads_31(tmp_path):
    trips = {k: 0.5 + k * LSB for k in range(1, 32)}
    trips[15] = 0.9 + 0.003  # above slice 16's 0.9 V
    params = tmp_path / "bubble.txt"
    parameters(params, trips)
    binary = tmp_path / "sim"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/cases/bubble_tb.sv"),
                    str(ROOT / "model/risa_model.sv"), str(ROOT / "rtl/risa_logic.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+risa_params={params}"],
                            capture_output=True, text=True, check=True)
    codes = {float(level): (int(code), bits) for level, code, bits in
             re.findall(r"vin = ([\d.]+) code = (\d+) valid = 1 t = ([01]+)", result.stdout)}
    # t printed from slice 17 down to 13
    assert codes[0.862] == (14, "00011")
    assert codes[0.9015] == (31, "01011")
    assert codes[0.92] == (16, "01111")
