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
