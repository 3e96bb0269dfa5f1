import pytest

from benches import vco

# band -> frequency at the window's low and high control voltage: 125 MHz steps, 240 MHz a band
BANK = {b: (8.10e9 - 125e6 * b, 8.10e9 - 125e6 * b - 240e6) for b in range(8)}


def frequency(bank, band, position):
    """A straight line across each band's window."""
    return bank[band][0] + position * (bank[band][1] - bank[band][0])


def run(targets, bank=BANK, start=vco.START_BAND):
    asked = []

    def frequencies(pairs):
        asked.extend(pairs)
        return [frequency(bank, band, position) for band, position in pairs]

    chosen, measured = vco.choose_bands(frequencies, targets, start)
    assert len(asked) == len(set(asked)), "an end was measured twice"
    return chosen, measured


def best(target, bank=BANK):
    """The band with the most room about target, from every band's ends."""
    def room(band):
        low, high = sorted(bank[band])
        return min(target - low, high - target)
    return max((b for b in bank if room(b) >= 0), key=room)


@pytest.mark.parametrize("target", [7.50e9, 7.75e9, 7.62e9, 7.31e9, 7.98e9])
def test_search_finds_the_band_with_the_most_room(target):
    chosen, _ = run([target, 7.5e9 if target != 7.5e9 else 7.75e9])
    assert chosen[target] == best(target)


def test_search_measures_few_ends_when_the_start_is_right():
    # 7.75 GHz sits 20 MHz above the centre of band 2, 7.50 GHz 20 MHz above that of band 4
    chosen, measured = run([7.75e9, 7.50e9])
    assert chosen == {7.75e9: 2, 7.50e9: 4}
    assert sorted(measured) == [(2, 0), (2, 0.5), (2, 1), (4, 0), (4, 1)]


def test_search_jumps_from_a_wrong_start():
    # with the bank 375 MHz higher the rates lie in bands 5 and 7
    high = {b: (f0 + 375e6, f1 + 375e6) for b, (f0, f1) in BANK.items()}
    chosen, measured = run([7.75e9, 7.50e9], bank=high)
    assert chosen == {7.75e9: 5, 7.50e9: 7}
    assert len(measured) <= 6


def test_search_checks_the_neighbour_when_the_rooms_are_unequal():
    # 7.635 GHz lies 25 MHz above the bottom of band 2 and 90 MHz below the top of band 3
    chosen, measured = run([7.635e9, 7.45e9])
    assert chosen == {7.635e9: 3, 7.45e9: 4}
    assert (3, 0) in measured and (3, 1) in measured


def test_search_with_a_rising_bank():
    rising = {b: (f1, f0) for b, (f0, f1) in BANK.items()}
    chosen, _ = run([7.75e9, 7.50e9], bank=rising)
    assert chosen == {7.75e9: 2, 7.50e9: 4}


def test_target_outside_the_bank_ends_on_the_nearest_band():
    chosen, _ = run([8.5e9, 7.5e9])
    assert chosen[8.5e9] == 0
    assert chosen[7.5e9] == best(7.5e9)


# THE MODEL'S POINTS ABOUT EACH LOCK POINT

def curved(band, vctrl):
    return 8.10e9 - 125e6 * band - 240e6 * (0.7 * (vctrl - 0.25) / 0.7 + 0.3 * ((vctrl - 0.25) / 0.7) ** 2)


def test_lock_curves_measure_two_points_about_the_first_lock_and_the_ends_elsewhere(monkeypatch):
    asked = []

    def point(header, netlist, folder, band, vctrl):
        asked.append((band, round(vctrl, 6)))
        return {"band": band, "vctrl": vctrl, "vctrl_set": vctrl, "f_hz": curved(band, vctrl), "amplitude_v": 0.6}

    monkeypatch.setattr(vco, "point", point)
    monkeypatch.setattr(vco, "window", lambda header: (0.25, 0.95))
    found = vco.lock_curves(None, None, "unused", [7.75e9, 7.50e9])
    assert len(asked) == len(set(asked))
    assert found[7.75e9]["band"] == 2 and found[7.50e9]["band"] == 4
    # band 2: its ends, the search's centre and one more; band 4: its ends
    assert len(found[7.75e9]["vctrl"]) == 4 and len(found[7.50e9]["vctrl"]) == 2
    assert len(asked) == 6
    v, f = found[7.75e9]["vctrl"], found[7.75e9]["frequency"]
    lock = vco.lock_guess([{"vctrl": x, "f_hz": g} for x, g in zip(v, f)], 7.75e9)
    inner = v[1:-1]
    assert inner.min() < lock < inner.max()


def test_lock_points_straddle_the_guess_inside_the_window():
    rows = [{"vctrl": v, "vctrl_set": v, "f_hz": curved(2, v)} for v in (0.25, 0.95)]
    first, second = vco.lock_points(rows, 7.75e9, 0.25, 0.95)
    guess = vco.lock_guess(rows, 7.75e9)
    assert first < guess < second
    assert second - first == pytest.approx(vco.LOCK_SPAN)
    # a lock point at the window's end keeps the points off it
    low, high = vco.lock_points(rows, 7.84e9, 0.25, 0.95)
    assert low >= 0.25 + vco.END_CLEAR and high <= 0.95 - vco.END_CLEAR
    # an inner point near the guess is kept, and one more goes on the guess's far side
    rows.append({"vctrl": guess - 0.02, "vctrl_set": guess - 0.02, "f_hz": curved(2, guess - 0.02)})
    assert vco.lock_points(rows, 7.75e9, 0.25, 0.95) == [pytest.approx(guess - 0.02 + vco.LOCK_SPAN)]
