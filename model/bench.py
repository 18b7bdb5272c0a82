"""Model bench: the corner's pulse and noise, then the loop model"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import circuit, noise  # noqa: E402
from model.figures import figures  # noqa: E402
from model.modulator import LoopError  # noqa: E402
from model.out_of_range import RangeError, range_figures  # noqa: E402
from model.pulse import PulseError  # noqa: E402
from model.reading import ReadingError, drift_figures  # noqa: E402
from model.spectrum import SpectrumError  # noqa: E402
from model.transfer import TransferError  # noqa: E402

FAILURES = (circuit.CircuitError, noise.NoiseError, PulseError, LoopError, RangeError, ReadingError, SpectrumError,
            TransferError, ValueError)


def main():
    started = time.time()
    try:
        corner = circuit.Corner()

        # circuit inputs at the corner, side by side
        with ThreadPoolExecutor(max_workers=5) as pool:
            runs = [pool.submit(circuit.simulate_pulse, corner),
                    pool.submit(circuit.simulate_noise, corner, "benches/dac_noise.sp", "dac_noise"),
                    pool.submit(circuit.simulate_noise, corner, "benches/comparator_noise.sp", "comparator_noise"),
                    pool.submit(circuit.simulate_offset, corner),
                    pool.submit(circuit.simulate_decision_noise, corner)]
            pulse, dac_noise, threshold_noise, offset, decision = (run.result() for run in runs)

        # loop model
        print(f"model: running the loop model at {corner.name}", flush=True)
        results = figures(pulse, offset, dac_noise, threshold_noise,
                          decision_noise_v=1e-6 * decision["decision_noise_uv"])

        # drift and noise of 2 Hz readings at a still input
        print(f"model: running the drift records at {corner.name}", flush=True)
        results.update(drift_figures(pulse, offset, dac_noise, threshold_noise,
                                     decision_noise_v=1e-6 * decision["decision_noise_uv"]))

        # where the range flags rise, and the first unflagged word after an excursion
        print(f"model: running the out-of-range inputs at {corner.name}", flush=True)
        results.update(range_figures(pulse, offset, dac_noise, threshold_noise,
                                     decision_noise_v=1e-6 * decision["decision_noise_uv"]))
    except FAILURES as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    results["vref_v"] = pulse.electrode_v
    results["mode_mv"] = 1e3 * pulse.mode_v
    results["offset_mv"] = 1e3 * offset
    results["dac_noise_1hz_pa"] = 1e12 * noise.psd(dac_noise, 1.0) ** 0.5
    results["dac_noise_exponent"] = dac_noise.exponent
    results["comparator_noise_1hz_uv"] = 1e6 * noise.psd(threshold_noise, 1.0) ** 0.5
    results["comparator_noise_exponent"] = threshold_noise.exponent
    for name in ("decision_gain", "integration_cap_ff", "integration_ns", "reset_noise_uv", "channel_noise_uv"):
        results[name] = decision[name]
    window = results.pop("window")
    print(f"model: record of {results['record_cycles']} cycles, {window} window, {time.time() - started:.0f} s")
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
