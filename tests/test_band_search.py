from benches import vco

# band -> (lowest, highest frequency) over the window: 115 MHz steps, 225 MHz a band
BANK = {b: (7.98e9 - 115e6 * b - 225e6, 7.98e9 - 115e6 * b) for b in range(8)}


def search(targets, ranges=BANK, first=(3, 4)):
    """The bands whose ends the model measures, and the band each target then gets."""
    measured = {b: ranges[b] for b in first}
    wanted = vco.next_bands(measured, targets)
    while wanted:
        measured.update({b: ranges[b] for b in wanted})
        wanted = vco.next_bands(measured, targets)
    return sorted(measured)


def best(targets, ranges):
    """The band with the most room about each target, the lower code on a tie."""
    def room(t, b):
        return min(t - ranges[b][0], ranges[b][1] - t), -b
    return [max((b for b, (lo, hi) in ranges.items() if lo <= t <= hi), key=lambda b: room(t, b))
            for t in targets]


def test_search_stops_at_the_bands_that_cannot_hold_a_target():
    # 7.75 GHz lies in bands 0 to 2 and 7.50 GHz in 3 and 4; band 5 tops out at 7.405 GHz
    measured = search([7.50e9, 7.75e9])
    assert measured == [0, 1, 2, 3, 4, 5]
    assert best([7.50e9, 7.75e9], {b: BANK[b] for b in measured}) == best([7.50e9, 7.75e9], BANK)


def test_search_reaches_the_end_of_the_bank():
    measured = search([7.20e9, 7.30e9])
    assert measured[-1] == 7 and 2 not in measured
    assert search([7.95e9])[0] == 0


def test_bands_out_of_order_ask_for_every_band():
    swapped = dict(BANK)
    swapped[3], swapped[4] = BANK[4], BANK[3]
    assert vco.next_bands({3: swapped[3], 4: swapped[4]}, [7.5e9]) == [0, 1, 2, 5, 6, 7]
    assert vco.next_bands({2: BANK[2], 4: BANK[4]}, [7.5e9]) == [0, 1, 3, 5, 6, 7]
