import argparse

from bits import STIM, count_errors, data_file, eye_latency, read_sidecar, read_wrdata, run, supply
from ddj import edge_residuals


def main():
    parser = argparse.ArgumentParser(description="Bit errors and edge spread of OUT in the whole-circuit bench.")
    parser.add_argument("--data", help="wrdata file of time and v(out) (default $SIGNOFF_DIR/whole.dat)")
    parser.add_argument("--stim", default=STIM / "prbs7_1g.json", help="sidecar of the PWL source")
    parser.add_argument("--vddh", help="output supply in V (default $SIGNOFF_VDDH)")
    args = parser.parse_args()

    time, out = read_wrdata(data_file(args.data, "whole.dat"))
    t0, period, bits = read_sidecar(args.stim)
    vddh = supply(args.vddh)

    # BIT ERRORS
    latency = eye_latency(time, out, t0, period, bits, vddh)
    errors, checked = count_errors(time, out, t0, period, bits, vddh, latency)

    # EDGE SPREAD
    # the latest edge after the mean edge is what an isolated edge adds to the 1010 delay
    residual = edge_residuals(time, out, t0, period, bits, vddh)

    print(f"bit_errors = {errors}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"bits_checked = {checked}")
    print(f"ddj_ps = {(residual.max() - residual.min()) * 1e12:.2f}")
    print(f"late_ps = {residual.max() * 1e12:.2f}")
    print(f"edges = {len(residual)}")


if __name__ == "__main__":
    run(main)
