import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import timedomain

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import timedomain_decks  # noqa: E402


def test_deck_without_logic_is_unchanged():
    # the decks as the model wrote them before the logic could close the loop (and the inner node since)
    stored = json.loads((CASES / "timedomain_decks.json").read_text())["decks"]
    assert timedomain_decks.decks() == stored


# COLD START THROUGH BAND SEARCH

T_REF = 4e-9
TARGET = 7.75e9
VMID = timedomain.VDD / 2
# each band at VMID, codes counting down in frequency with uneven steps; band 5 lies 30 MHz above
# the target and band 6 88 MHz below
CENTRES = (8.370e9, 8.252e9, 8.130e9, 8.012e9, 7.895e9, 7.780e9, 7.662e9, 7.550e9)
SLOPES = (-420e6, -410e6, -405e6, -400e6, -395e6, -390e6, -385e6, -380e6)


def test_cold_start_finds_the_nearest_band(tmp_path):
    library = timedomain.build_logic(tmp_path / "cosim")
    tuning = {band: (VMID, CENTRES[band], SLOPES[band], 0.0, 0.0, 0.25, 0.95) for band in range(8)}
    params = timedomain_decks.parameters(tuning=tuning, q_held=(18e-15, 18e-15))
    record = timedomain.run(params, tmp_path / "run", 2500 * T_REF, vctrl0=VMID, inner0=VMID, logic=library)
    logic = record.logic
    print(f"\n10 us from reset in {record.cpu_s:.1f} CPU s")

    # each window: the band on trial and the FB edges that the model's divider gave, against the
    # edges of the band's own frequency from PRSTN (two REF edges after the pin) to the pin's fall
    restart = logic["div_rst_n"]
    ends = np.nonzero(restart[:-1] & ~restart[1:])[0]
    # four windows, and the helper's own release of the divider after them
    starts = np.nonzero(~restart[:-1] & restart[1:])[0] + 1
    assert ends.size == 4 and starts.size == 5
    for start, end in zip(starts, ends):
        band = int(logic["band"][end])
        span = record.edges[end] + T_REF / 2 - (record.edges[start] + 2 * T_REF + timedomain.FB_LATENCY)
        edges = span * CENTRES[band] / params.modulus
        count = int(logic["fb_count"][end])
        print(f"window of band {band}: {count} FB edges, expected {math.floor(edges) + 1} ({edges:.2f} FB periods)")
        assert count - 1 - 0.02 <= edges < count + 0.02

    # the band nearest the target, then the helper with the preset released
    nearest = int(np.argmin(np.abs(np.array(CENTRES) - TARGET)))
    state = logic["state"]
    helper = np.nonzero(state == 2)[0]
    assert helper.size, "the helper never started"
    first = helper[0]
    print(f"bands tried {[int(logic['band'][end]) for end in ends]}, kept {int(logic['band'][first])}, "
          f"nearest {nearest}; helper from {record.edges[first] * 1e6:.3f} us")
    assert int(logic["band"][first]) == nearest
    assert np.all(logic["band"][first:] == nearest)
    assert np.all(logic["asel"][ends[0]:])
    assert not logic["cal_fail"].any()
    # STATUS reads 3 for the one CLK62 cycle before the hand-over block starts the helper
    codes = [int(code) for i, code in enumerate(state) if i == 0 or code != state[i - 1]]
    print(f"STATUS states {codes}")
    assert codes == [0, 1, 3, 2]
    assert np.count_nonzero(state == 3) <= 4
    assert logic["fll_en"][-1] and not logic["preset"][-1] and not logic["ss_en"][-1]


# BUS WRITES AND THE MODULUS

def test_bus_write_straddles_one_clk62_edge():
    params = timedomain_decks.parameters(modulus=30)
    text = timedomain.deck(params, 8e-6, vctrl0=VMID, inner0=VMID, logic="pipwake_cosim.so",
                           writes=[(5e-6, 0, 0x03)])
    edge = timedomain.write_edge(params, 5e-6)
    assert edge >= 5e-6 and abs((edge - timedomain.CLOCK_DELAY) / (4 * T_REF) % 1) < 1e-6

    def rises_and_falls(name):
        line = next(line for line in text.splitlines() if line.startswith(f"Vbus_{name} "))
        values = [float(v) for v in re.search(r"pwl\((.*)\)", line).group(1).split()]
        points = list(zip(values[::2], values[1::2]))
        return [t for (t, v), (_, w) in zip(points, points[1:]) if v != w and t > 1e-6]

    # the reset write is at 10 ns; the further write holds from half a CLK62 cycle before the edge
    assert rises_and_falls("reg_write") == pytest.approx([edge - 2 * T_REF, edge + 2 * T_REF])
    assert rises_and_falls("reg_wdata1") == pytest.approx([edge - 2 * T_REF, edge + 2 * T_REF])
    assert "Bmodulus 0 phase" in text
    with pytest.raises(ValueError):
        timedomain.deck(params, 8e-6, writes=[(5e-6, 0, 0x03)])
