"""Model bench: block simulations, the model's parameter file, and its DNL, INL and SNDR."""
import argparse

import numpy as np

from measure import linearity
from measure.wrdata import main_guard

from . import blocks, icarus

OFFSET_SLICES = (1, 15, 16, 31)


def build(run):
    """Run the block simulations, write the parameter file and compile the model on it."""
    # Device bypass moved the 31 trip points by 0.35 mV at most against a full evaluation, with
    # a quarter less CPU time (typical, 10 ns maximum step). A 25 ns step moved slices 29 to 31
    # by 0.6 mV with or without bypass, so the step stays at 10 ns.
    found = blocks.trip_block(run, bypass=True, max_step="10n")
    settling = blocks.settling_block(run)
    noise = blocks.noise_block(run, found["integration_s"])

    aperture = settling["aperture_s"]
    (t0_p, tau_p, points_p, rms_p), (t0_n, tau_n, points_n, rms_n) = found["fits"]["p"], found["fits"]["n"]
    # The fits run from the clk edge, and the model starts each decision at its sampling
    # instant, an aperture later.
    parameters = {
        "vdd": run.vdd,
        "vrefl": run.vrefl,
        "tau_s": settling["tau_s"],
        "aperture_s": aperture,
        "t0_p_s": t0_p - aperture,
        "tau_p_s": tau_p,
        "t0_n_s": t0_n - aperture,
        "tau_n_s": tau_n,
        "noise_v": noise["noise_v"],
    }
    path = run.path("risa_params.txt")
    icarus.write_parameters(path, parameters, found["tap"], found["trip"])
    model = icarus.Model(run.folder, path, run.seed or 1)

    figures = {f"offset_slice{k}_mv": (found["trip"][k] - found["tap"][k]) * 1e3 for k in OFFSET_SLICES}
    figures |= {
        "sampler_tau_ns": settling["tau_s"] * 1e9,
        "aperture_ns": aperture * 1e9,
        "t0_p_ns": parameters["t0_p_s"] * 1e9,
        "tau_p_ns": tau_p * 1e9,
        "decisions_p": points_p,
        "decision_rms_p_ns": rms_p * 1e9,
        "t0_n_ns": parameters["t0_n_s"] * 1e9,
        "tau_n_ns": tau_n * 1e9,
        "decisions_n": points_n,
        "decision_rms_n_ns": rms_n * 1e9,
        "integration_p_ns": found["integration_s"]["p"] * 1e9,
        "integration_n_ns": found["integration_s"]["n"] * 1e9,
        "noise_ktc_p_uv": noise["ktc_p_v"] * 1e6,
        "noise_ktc_n_uv": noise["ktc_n_v"] * 1e6,
        "noise_pair_p_uv": noise["pair_p_v"] * 1e6,
        "noise_pair_n_uv": noise["pair_n_v"] * 1e6,
        "noise_estimate_uv": noise["noise_v"] * 1e6,
    }
    return model, found, parameters, figures


def report(figures, run, model):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in run.cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_model_s = {model.cpu_s:.1f}")
    print(f"cpu_total_s = {sum(run.cpu_s.values()) + model.cpu_s:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    run = blocks.Run()
    model, found, parameters, figures = build(run)

    # DNL and INL against the endpoint line through the model's first and last transitions,
    # which come from a staircase of 64 levels a code
    levels = model.ramp(run.vrefl - run.lsb, run.vrefh + run.lsb, run.lsb)
    dnl, inl, endpoint_lsb = linearity.dnl_inl(levels)
    sndr = model.sine(run.vrefl, run.vrefh, parameters["aperture_s"], parameters["tau_s"])
    np.savetxt(run.path("transitions.csv"), np.column_stack([np.arange(1, 32), levels, np.r_[dnl, np.nan], inl]),
               delimiter=",", header="code,transition_v,dnl_lsb,inl_lsb", fmt=["%d", "%.6f", "%.4f", "%.4f"])

    print("DNL and INL in LSB of the endpoint line through the model's first and last transitions")
    print("The noise is an estimate: kT/C of both hold nodes and the pair's noise over its integration")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"endpoint_lsb_mv = {endpoint_lsb * 1e3:.4f}")
    report(figures, run, model)


if __name__ == "__main__":
    main_guard(main)
