from pathlib import Path

import numpy as np
import pytest

from hunt import kit
from hunt.gmid import mismatch, raw, spice, table

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "gmid"
DECK = ROOT / "tests" / "cases" / "diode_pairs.cir"

# A gate area and seed other than the fit's keep the check independent of it.
WIDTH_UM = 8.0                   # four 2-um fingers
FINGERS = 4
LENGTH_UM = 1.5
CURRENT = 16e-6                  # 2 uA/um
PAIRS = 300
SEED = 2
TEMP = 27


def deck(device):
    devices, saves = [], []
    for pair in range(PAIRS):
        for side in "ab":
            node = f"d{side}{pair}"

            # Positive current runs from the first node through the source to the second.
            ends = f"0 {node}" if device.polarity == "n" else f"{node} 0"
            devices.append(f"i{side}{pair} {ends} dc {CURRENT:g}")
            devices.append(f"x{side}{pair} {node} {node} 0 0 {device.model} "
                           f"w={WIDTH_UM:g} l={LENGTH_UM:g} nf={FINGERS}")
        saves.append(f"save v(da{pair}) v(db{pair})")
    return DECK.read_text().format(model=device.model, library=spice.library_line("tt_mm"), seed=SEED, temp=TEMP,
                                   devices="\n".join(devices), saves="\n".join(saves))


def gate_voltages(plot, pair):
    values = []
    for side in "ab":
        node = f"d{side}{pair}"
        name = next((key for key in (f"v({node})", node) if key in plot), None)
        assert name is not None, f"the raw file lacks v({node})"
        values.append(abs(float(plot[name][0])))
    return values


def simulated_pairs(device, folder):
    spice.run(deck(device), folder, "pairs")
    plot = raw.read(folder / "pairs.raw")[0]
    return np.array([gate_voltages(plot, pair) for pair in range(PAIRS)])


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_pair_sigma_matches_the_fit(name, tmp_path):
    device = kit.device_type(name)
    nominal = table.load("tt", name, root=TABLES)
    fit = mismatch.load(TABLES)

    vgs = simulated_pairs(device, tmp_path)
    assert (vgs > 0.2).all() and (vgs < 1.2).all()
    mean = float(vgs.mean())
    simulated = float(np.std(vgs[:, 0] - vgs[:, 1], ddof=1))

    # Diode connection, so VDS = VGS
    current = nominal.lookup("id", LENGTH_UM, mean, mean, 0.0) * WIDTH_UM / nominal.width_um
    assert current == pytest.approx(CURRENT, rel=0.05), "the pairs do not run where the table is read"
    gm_id = nominal.lookup("gm/id", LENGTH_UM, mean, mean, 0.0)
    predicted = fit.sigma_vgs(name, WIDTH_UM, LENGTH_UM, gm_id)

    figures = (f"{name}: VGS {mean:.4f} V, gm/ID {gm_id:.2f} /V, sigma(dVGS) predicted {1e3 * predicted:.3f} mV, "
               f"simulated {1e3 * simulated:.3f} mV, ratio {predicted / simulated:.3f}")
    print(figures)
    assert predicted == pytest.approx(simulated, rel=0.2), figures
