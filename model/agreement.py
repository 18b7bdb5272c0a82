"""Agreement bench: bitstream density of the model against the loop on transistors"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import circuit  # noqa: E402
from model.figures import FS_HZ, short_run  # noqa: E402
from model.modulator import Loop, LoopError  # noqa: E402
from model.pulse import Cell, PulseError  # noqa: E402
from waveform import (  # noqa: E402
    LOOP_CYCLES,
    LOOP_SETTLE_CYCLES,
    WaveformError,
    charge_balance,
    loop_figures,
    read_wrdata,
)

INPUT_FS = 0.3
PERIOD = 1 / FS_HZ

# The loop bench counts the bits that the capture flip-flop takes in the cycles opened by the clk
# rises from LOOP_SETTLE_CYCLES periods on. The clock first rises 122 us in, so those bits are the
# decisions from number LOOP_SETTLE_CYCLES - 1 on, counting the first decision as 0.
MODEL_SKIP = LOOP_SETTLE_CYCLES - 1


def main():
    try:
        corner = circuit.Corner()

        # pulse at the corner, then the offset search beside the whole loop
        pulse = circuit.simulate_pulse(corner)
        cell = Cell()
        charge = Loop.of_cell(pulse, FS_HZ, cell).charge
        full_scale = charge / PERIOD
        current = INPUT_FS * full_scale
        with ThreadPoolExecutor(max_workers=1) as pool:
            searching = pool.submit(circuit.simulate_offset, corner)

            # whole loop on transistors at 30% of the corner's full scale
            log = circuit.run_deck(corner, "benches/loop.sp", "loop", ["loop.txt"],
                                   replace={".param iin=0.3u": f".param iin={current:.6e}"}, minutes=50)
            reference = circuit.printed(log, "vref_v")
            columns = read_wrdata(os.path.join(corner.folder, "loop.txt"))
            transistors = loop_figures(columns, corner.vdd, corner.vdd_logic, LOOP_SETTLE_CYCLES * PERIOD,
                                       LOOP_CYCLES)
            balance = charge_balance(columns, corner.vdd, LOOP_SETTLE_CYCLES * PERIOD, LOOP_CYCLES, current,
                                     cell.rct, cell.cdl)
            offset = searching.result()

        # the model over the same decisions
        print(f"agreement: running the loop model at {corner.name}", flush=True)
        model = short_run(pulse, current, MODEL_SKIP, LOOP_CYCLES, offset, cell=cell)
    except (circuit.CircuitError, WaveformError, PulseError, LoopError, ValueError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "density_error": abs(model - transistors["density"]),
        "density_model": model,
        "density_transistors": transistors["density"],
        "ones_model": round(model * LOOP_CYCLES),
        "ones_transistors": round(transistors["density"] * LOOP_CYCLES),
        "charge_error_pct": 100 * abs(balance["pulse_charge"] - charge) / charge,
        "charge_loop_nc": 1e9 * balance["pulse_charge"],
        "charge_model_nc": 1e9 * charge,
        "pulses_loop": balance["pulses"],
        "input_ua": 1e6 * current,
        "full_scale_ua": 1e6 * full_scale,
        "offset_mv": 1e3 * offset,
        "electrode_error_mv": transistors["electrode_error_mv"],
        "vref_v": reference,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
