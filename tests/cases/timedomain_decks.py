"""Writes timedomain_decks.json: the model's deck text for each call in CASES, as the code stood before
the logic could close the loop but for one later change, the filter's inner node written with the
other vectors. Run from the project root: python tests/cases/timedomain_decks.py"""
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import timedomain  # noqa: E402
from model.fit import Parameters  # noqa: E402

VDD = timedomain.VDD
OUTPUT = HERE / "timedomain_decks.json"


def parameters(**changes):
    line = (0.6, 7.75e9, -400e6, 0.0, 0.0, 0.25, 0.95)
    values = dict(modulus=31, band=3, tuning={band: line for band in range(8)}, c_load=0.0,
                  r1=9e3, c1=56e-12, c2=1.6e-12, kss=0.62e-6,
                  gm_ratio=(0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.5), t_p=0.4e-9, q_offset=0.0,
                  i_fll=75e-6, dz_h=20e-12, dz_f=200e-12, helper_offset=10e-12)
    values.update(changes)
    return Parameters(**values)


# name -> (parameter changes, deck keywords); stop is always 2 us
CASES = {
    "plain": ({}, {}),
    "start_state": ({}, dict(initial_phase=30e-12, vctrl0=0.7, inner0=0.65)),
    "controls": ({}, dict(controls={"fll_en": 0.0, "g2": VDD,
                                    "ss_en": [(0, 0), (1e-6, 0), (1.001e-6, VDD)]})),
    "driven": ({}, dict(controls={"clr": None}, extra="Vclr clr 0 pulse(0 1.2 1u 1p 1p 20n 4u)")),
    "one_step": ({}, dict(phase_step=(0.202e-6, 10e-12))),
    "steps": ({}, dict(phase_step=[(0.2e-6, 5e-12), (0.6e-6, -8e-12)])),
    "measured_laws": (dict(sampler_curve=(0.1e-15, 2.2e-15, 0.1e-15, 0.05e-15, 0.0), q_held=(18e-15, 14e-15),
                           hact_threshold=(25e-12, 22e-12), flag_threshold=(210e-12, 190e-12),
                           q_offset=0.2e-15, c_load=3e-12),
                      dict(initial_phase=-40e-12)),
    "branch": (dict(r_branch=2e3, c_branch=4e-12, band=5), {}),
    "rate_0": (dict(modulus=30, tuning={band: (0.6, 7.5e9 + (4 - band) * 115e6, -400e6, 20e6, -5e6, 0.25, 0.95)
                                        for band in range(8)}), dict(vdd=1.1)),
}
STOP = 2e-6


def decks():
    return {name: timedomain.deck(parameters(**changes), STOP, **keywords)
            for name, (changes, keywords) in CASES.items()}


if __name__ == "__main__":
    OUTPUT.write_text(json.dumps({"generator": "tests/cases/timedomain_decks.py", "decks": decks()}, indent=1) + "\n")
    print(f"wrote {OUTPUT}")
