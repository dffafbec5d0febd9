import math
import unittest

import numpy as np

from benches import blocks


class FirstOrder(unittest.TestCase):
    def test_known_decay(self):
        time = np.linspace(0.0, 600e-9, 301)
        value = 8.0e9 + 12e6 * np.exp(-time / 80e-9)
        final, shift, tau = blocks.first_order(time, value)
        self.assertAlmostEqual(final, 8.0e9, delta=1e3)
        self.assertAlmostEqual(shift, 12e6, delta=1e3)
        self.assertAlmostEqual(tau, 80e-9, delta=0.1e-9)

    def test_rising_response_has_negative_shift(self):
        time = np.linspace(50e-9, 450e-9, 201)
        value = 7.9e9 - 5e6 * np.exp(-(time - 50e-9) / 40e-9)
        final, shift, tau = blocks.first_order(time, value)
        self.assertAlmostEqual(shift, -5e6, delta=1e3)
        self.assertAlmostEqual(tau, 40e-9, delta=0.1e-9)
        self.assertAlmostEqual(final, 7.9e9, delta=1e3)

    def test_two_time_constants_in_both_orders(self):
        time = np.linspace(0.0, 1e-6, 401)
        for fast, slow in ((30e-9, 90e-9), (90e-9, 30e-9)):
            first = blocks.first_order(time, 1 + np.exp(-time / fast))[2]
            second = blocks.first_order(time, 1 + np.exp(-time / slow))[2]
            self.assertAlmostEqual(first / second, fast / slow, delta=1e-3)

    def test_unsettled_response_fails(self):
        time = np.linspace(0.0, 100e-9, 101)
        with self.assertRaises(ValueError):
            blocks.first_order(time, 1 + np.exp(-time / 200e-9))

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            blocks.first_order([0.0, 1.0, 2.0], [1.0, 0.5, 0.2])
        with self.assertRaises(ValueError):
            blocks.first_order([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, float("nan"), 0.3, 0.2, 0.1])
        with self.assertRaises(ValueError):
            blocks.first_order([0.0, 2.0, 1.0, 3.0, 4.0], [1.0, 0.6, 0.3, 0.2, 0.1])
        with self.assertRaises(ValueError):
            blocks.first_order(np.arange(6.0), np.ones(6))


class DelayFirstOrder(unittest.TestCase):
    def test_known_step(self):
        time = np.linspace(0.0, 400e-9, 801)
        value = np.where(time < 30e-9, 0.0, 10e-6 * (1 - np.exp(-(time - 30e-9) / 25e-9)))
        delay, tau, initial, final = blocks.delay_first_order(time, value)
        self.assertAlmostEqual(delay, 30e-9, delta=0.5e-9)
        self.assertAlmostEqual(tau, 25e-9, delta=0.5e-9)
        self.assertAlmostEqual(initial, 0.0, delta=1e-8)
        self.assertAlmostEqual(final, 10e-6, delta=1e-9)

    def test_falling_step(self):
        time = np.linspace(0.0, 200e-9, 401)
        value = np.where(time < 60e-9, 1.2, 0.2 + 1.0 * np.exp(-(time - 60e-9) / 10e-9))
        delay, tau, initial, final = blocks.delay_first_order(time, value)
        self.assertAlmostEqual(delay, 60e-9, delta=0.5e-9)
        self.assertAlmostEqual(tau, 10e-9, delta=0.3e-9)
        self.assertAlmostEqual(final, 0.2, delta=1e-4)

    def test_unsettled_step_fails(self):
        time = np.linspace(0.0, 100e-9, 201)
        value = np.where(time < 20e-9, 0.0, 1 - np.exp(-(time - 20e-9) / 60e-9))
        with self.assertRaises(ValueError):
            blocks.delay_first_order(time, value)

    def test_flat_or_short_input_fails(self):
        with self.assertRaises(ValueError):
            blocks.delay_first_order(np.arange(10.0), np.ones(10))
        with self.assertRaises(ValueError):
            blocks.delay_first_order(np.arange(4.0), np.arange(4.0))

    def test_settling_time(self):
        self.assertAlmostEqual(blocks.settling_time(30e-9, 25e-9, 0.01), 30e-9 + 25e-9 * math.log(100))
        with self.assertRaises(ValueError):
            blocks.settling_time(30e-9, 25e-9, 1.5)


class Filter(unittest.TestCase):
    def test_known_filter(self):
        frequency = np.logspace(3, 9, 61)
        impedance = blocks.filter_impedance(frequency, 13e3, 24e-12, 0.9e-12)
        r1, c1, c2, worst = blocks.fit_filter(frequency, impedance)
        self.assertAlmostEqual(r1 / 13e3, 1.0, delta=1e-4)
        self.assertAlmostEqual(c1 / 24e-12, 1.0, delta=1e-4)
        self.assertAlmostEqual(c2 / 0.9e-12, 1.0, delta=1e-4)
        self.assertLess(worst, 1e-6)

    def test_zero_and_pole_of_the_known_filter(self):
        # zero at 1 / (2 pi R1 C1) = 0.51 MHz: the impedance's phase is -45 degrees
        # further from -90 there than far below it, less C2's share
        impedance = blocks.filter_impedance([1.0, 0.51e6], 13e3, 24e-12, 0.9e-12)
        self.assertAlmostEqual(abs(impedance[0]) * 2 * math.pi * 24.9e-12, 1.0, delta=1e-6)
        self.assertGreater(np.angle(impedance[1], deg=True), -60)

    def test_other_values_in_both_orders(self):
        frequency = np.logspace(3, 9, 61)
        for values in ((10e3, 30e-12, 2e-12), (20e3, 12e-12, 0.5e-12)):
            fitted = blocks.fit_filter(frequency, blocks.filter_impedance(frequency, *values))[:3]
            self.assertTrue(np.allclose(fitted, values, rtol=1e-4))

    def test_garbled_input_fails(self):
        frequency = np.logspace(3, 9, 61)
        impedance = blocks.filter_impedance(frequency, 13e3, 24e-12, 0.9e-12)
        with self.assertRaises(ValueError):
            blocks.fit_filter(frequency[::-1], impedance)
        with self.assertRaises(ValueError):
            blocks.fit_filter(frequency, impedance[:-1])
        broken = impedance.copy()
        broken[5] = complex("nan")
        with self.assertRaises(ValueError):
            blocks.fit_filter(frequency, broken)
        with self.assertRaises(ValueError):
            blocks.fit_filter(frequency, 1 / (2j * np.pi * frequency * 1e-12) + 1e3 * np.sin(frequency))


class Preset(unittest.TestCase):
    def test_known_source(self):
        voltage = np.arange(0.4, 0.8001, 0.025)
        current = (0.602 - voltage) / 11.4e3
        level, resistance = blocks.thevenin(voltage, current)
        self.assertAlmostEqual(level, 0.602, delta=1e-6)
        self.assertAlmostEqual(resistance, 11.4e3, delta=1.0)

    def test_saturated_far_side_is_left_out(self):
        # a pass switch that saturates above 0.7 V
        voltage = np.arange(0.4, 0.8001, 0.025)
        current = np.where(voltage < 0.7, (0.6 - voltage) / 10e3, -10e-6 - (voltage - 0.7) / 200e3)
        level, resistance = blocks.thevenin(voltage, current)
        self.assertAlmostEqual(level, 0.6, delta=1e-6)
        self.assertAlmostEqual(resistance, 10e3, delta=1.0)

    def test_sink_or_no_crossing_fails(self):
        voltage = np.arange(0.4, 0.8001, 0.025)
        with self.assertRaises(ValueError):
            blocks.thevenin(voltage, (voltage - 0.6) / 10e3)
        with self.assertRaises(ValueError):
            blocks.thevenin(voltage, (1.0 - voltage) / 10e3)


class Start(unittest.TestCase):
    def track(self, delay=5e-9, shift=-20e6, tau=8e-9):
        time = np.arange(1e-9, 80e-9, 1e-9)
        amplitude = np.where(time < 1e-9 + delay, 0.05, 0.6)
        frequency = 7.9e9 + shift * np.exp(-(time - time[np.argmax(amplitude > 0.3)]) / tau)
        return time, frequency, amplitude

    def test_known_start(self):
        fitted = blocks.start_fit(*self.track(), enable_at=1e-9)
        self.assertAlmostEqual(fitted["oscillator_delay_s"], 5e-9, delta=1e-12)
        self.assertAlmostEqual(fitted["amplitude_shift_hz"], -20e6, delta=1e3)
        self.assertAlmostEqual(fitted["amplitude_tau_s"], 8e-9, delta=1e-12)
        self.assertAlmostEqual(fitted["frequency"], 7.9e9, delta=1e3)

    def test_positive_shift(self):
        fitted = blocks.start_fit(*self.track(delay=12e-9, shift=35e6, tau=4e-9), enable_at=1e-9)
        self.assertAlmostEqual(fitted["oscillator_delay_s"], 12e-9, delta=1e-12)
        self.assertAlmostEqual(fitted["amplitude_shift_hz"], 35e6, delta=1e3)
        self.assertAlmostEqual(fitted["amplitude_tau_s"], 4e-9, delta=1e-12)

    def test_settling_after(self):
        time = np.arange(0.0, 300e-9, 2e-9)
        frequency = 7.9e9 - 300e6 * np.exp(-time / 20e-9)
        # 300 MHz e^(-t/20 ns) falls to 4 MHz at 20 ns ln 75 = 86.3 ns; the next sample is 88 ns
        self.assertAlmostEqual(blocks.settling_after(time, frequency, 4e6), 88e-9, delta=1e-12)
        self.assertAlmostEqual(blocks.settling_after(time, frequency, 40e6), 42e-9, delta=1e-12)

    def test_unsettled_track_fails(self):
        time = np.arange(0.0, 100e-9, 2e-9)
        with self.assertRaises(ValueError):
            blocks.settling_after(time, 7.9e9 - 300e6 * np.exp(-time / 60e-9), 1e6)

    def test_ringing_track_fails(self):
        # 15 MHz of ringing with a 40 ns period, undamped, at the end of 300 ns
        time = np.arange(0.0, 300e-9, 2e-9)
        frequency = 7.9e9 + 15e6 * np.sin(2 * np.pi * time / 40e-9)
        with self.assertRaises(ValueError):
            blocks.settling_after(time, frequency, 4e6)
        settled = 7.9e9 + 15e6 * np.sin(2 * np.pi * time / 40e-9) * np.exp(-time / 20e-9)
        self.assertLess(blocks.settling_after(time, settled, 4e6), 60e-9)


class SwitchStep(unittest.TestCase):
    def track(self, step, tau=500e-9):
        time = np.arange(0.0, 650e-9, 2e-9)
        frequency = 7.9e9 + np.where(time > 450e-9, step * np.exp(-(time - 450e-9) / tau), 0.0)
        return time, frequency

    def test_known_step_either_sign(self):
        for step in (1.5e6, -2.5e6):
            found = blocks.switch_step(*self.track(step), 449e-9)
            self.assertAlmostEqual(found, step, delta=0.01e6)

    def test_largest_excursion_wins_in_both_orders(self):
        time, frequency = self.track(1e6, tau=1e-3)
        frequency[time > 600e-9] -= 4e6
        self.assertAlmostEqual(blocks.switch_step(time, frequency, 449e-9), -3e6, delta=1e3)
        frequency[time > 600e-9] += 8e6
        self.assertAlmostEqual(blocks.switch_step(time, frequency, 449e-9), 5e6, delta=1e3)

    def test_window_measured_before_the_opening(self):
        time, frequency = self.track(0.0)
        frequency[time < 380e-9] += 50e6
        self.assertAlmostEqual(blocks.switch_step(time, frequency, 449e-9), 0.0, delta=1.0)

    def test_missing_or_late_opening_fails(self):
        time, frequency = self.track(1e6)
        for opened in (None, 20e-9, 700e-9):
            with self.assertRaises(ValueError):
                blocks.switch_step(time, frequency, opened)
        with self.assertRaises(ValueError):
            blocks.switch_step(time[:3], frequency[:3], 2e-9)


class Tuning(unittest.TestCase):
    # an LC tank: C linear in band code and in vctrl, so 1/f^2 is exactly linear in both
    L = 0.7e-9

    def law(self, band, vctrl):
        capacitance = 0.45e-12 + band * 6e-15 - 70e-15 * np.asarray(vctrl)
        return 1 / (2 * math.pi * np.sqrt(self.L * capacitance))

    def tables(self, bands, vctrl=np.linspace(0.3, 0.9, 13)):
        return {band: (vctrl, self.law(band, vctrl)) for band in bands}

    def test_interpolation_in_inverse_square(self):
        tables = self.tables((0, 16, 31))
        for band in (5, 20, 30):
            for vctrl in (0.3, 0.55, 0.9):
                self.assertAlmostEqual(blocks.band_frequency(tables, band, vctrl) / self.law(band, vctrl), 1.0,
                                       delta=1e-9)

    def test_linear_interpolation_would_miss(self):
        tables = self.tables((0, 31))
        linear = 0.5 * (self.law(0, 0.6) + self.law(31, 0.6))
        exact = self.law(15.5, 0.6)
        self.assertGreater(abs(linear - exact), 1e6)
        tables = self.tables((0, 15, 16, 31))
        self.assertAlmostEqual(blocks.band_frequency(tables, 15, 0.6), self.law(15, 0.6), delta=1.0)

    def test_extrapolation_beyond_the_outer_bands(self):
        tables = self.tables((10, 20))
        self.assertAlmostEqual(blocks.band_frequency(tables, 25, 0.6) / self.law(25, 0.6), 1.0, delta=1e-9)
        self.assertAlmostEqual(blocks.band_frequency(tables, 4, 0.6) / self.law(4, 0.6), 1.0, delta=1e-9)

    def test_interpolation_needs_two_bands_and_a_code(self):
        with self.assertRaises(ValueError):
            blocks.band_frequency(self.tables((16,)), 3, 0.6)
        with self.assertRaises(ValueError):
            blocks.band_frequency(self.tables((0, 31)), 32, 0.6)
        with self.assertRaises(ValueError):
            blocks.band_frequency({0: ([0.3, 0.6], [8e9])}, 0, 0.5)

    def test_local_gain_of_a_known_curve(self):
        # f = 8 GHz + 140 MHz/V (v - 0.6) + 100 MHz/V^2 (v - 0.6)^2: slope at 0.7 V is 160 MHz/V
        vctrl = np.linspace(0.3, 0.9, 25)
        frequency = 8e9 + 140e6 * (vctrl - 0.6) + 100e6 * (vctrl - 0.6) ** 2
        shape = blocks.curve(vctrl, frequency)
        self.assertAlmostEqual(blocks.local_gain(shape, 0.7) / 160e6, 1.0, delta=2e-3)
        self.assertAlmostEqual(blocks.local_gain(shape, 0.5) / 120e6, 1.0, delta=2e-3)
        self.assertAlmostEqual(blocks.local_gain(lambda v: 5e9 + 2e8 * v, 0.45), 2e8, delta=1.0)

    def test_lock_voltage(self):
        shape = lambda v: 7.9e9 + 150e6 * (v - 0.6)
        self.assertAlmostEqual(blocks.lock_voltage(shape, 7.93e9, 0.3, 0.9), 0.8, delta=1e-5)
        self.assertAlmostEqual(blocks.lock_voltage(shape, 7.87e9, 0.3, 0.9), 0.4, delta=1e-5)
        self.assertIsNone(blocks.lock_voltage(shape, 8.0e9, 0.3, 0.9))
        self.assertIsNone(blocks.lock_voltage(shape, 7.8e9, 0.3, 0.9))


class Search(unittest.TestCase):
    def test_count(self):
        # 8 GHz against 250 MHz: 4 GHz quadrature clock for 256 ns
        self.assertEqual(blocks.window_count(8.0e9, 250e6), 1024)
        self.assertEqual(blocks.window_count(8.0e9 - 1e3, 250e6), 1023)
        self.assertEqual(blocks.window_count(7.8e9, 243.75e6), 1024)

    def test_search_finds_the_nearest_band(self):
        # 8.6 GHz at band 0, 38 MHz lower each band
        frequency = lambda band: 8.6e9 - 38e6 * band
        self.assertEqual(blocks.search(frequency, 250e6), 16)
        self.assertEqual(blocks.search(frequency, 243.75e6), 21)
        # counts are whole, so the error left is at most half a step and one count
        for reference in np.arange(243.75e6, 256.3e6, 0.25e6):
            target = 32 * reference
            chosen = blocks.search(frequency, reference)
            self.assertLessEqual(abs(frequency(chosen) - target), 19e6 + 2 * reference / 64, reference)

    def test_tie_goes_to_the_fifth_window(self):
        # counts 1026 and 1022 at 250 MHz: equally far from 1024 either way round
        for fast, slow in ((10, 11), (11, 12)):
            table = {fast: 8.0e9 + 2.5 * 7.8125e6, slow: 8.0e9 - 1.5 * 7.8125e6}
            frequency = lambda band: 8.6e9 if band < fast else table.get(band, 7.4e9)
            self.assertEqual(blocks.window_count(table[fast], 250e6), 1026)
            self.assertEqual(blocks.window_count(table[slow], 250e6), 1022)
            self.assertEqual(blocks.search(frequency, 250e6), fast if fast % 2 else slow)

    def test_search_is_not_fooled_by_a_reversed_bank(self):
        # a bank whose frequency rises with code ends at one extreme
        self.assertIn(blocks.search(lambda band: 7.4e9 + 38e6 * band, 250e6), (0, 31, 1, 30))
        self.assertNotEqual(blocks.search(lambda band: 7.4e9 + 38e6 * band, 250e6), 16)

    def test_search_ends_on_a_code(self):
        self.assertEqual(blocks.search(lambda band: 9e9, 250e6), 31)
        # every band too slow: the last pair ties and the fifth window's band 1 stands
        self.assertEqual(blocks.search(lambda band: 7e9, 250e6), 1)

    def test_path_ends_in_the_chosen_pair(self):
        frequency = lambda band: 8.6e9 - 38e6 * band
        for reference in np.arange(243.75e6, 256.3e6, 0.25e6):
            path = blocks.search_path(frequency, reference)
            self.assertEqual(path[0], 16)
            self.assertEqual(len(path), 6)
            self.assertEqual(abs(path[5] - path[4]), 1)
            self.assertIn(blocks.search(frequency, reference), path[4:])

    def test_path_in_band_31_has_five_windows(self):
        self.assertEqual(blocks.search_path(lambda band: 9e9, 250e6), [16, 24, 28, 30, 31])
        self.assertEqual(blocks.search_path(lambda band: 7e9, 250e6), [16, 8, 4, 2, 1, 0])


class Opening(unittest.TestCase):
    def run_pair(self, step, tau):
        # two 8 GHz tanks that part at the opening by a decaying step
        time = np.arange(0.0, blocks.OPENING_AT + 300e-9, 0.5e-9)
        moved = 8e9 + np.where(time > blocks.OPENING_AT, step * np.exp(-(time - blocks.OPENING_AT) / tau), 0.0)
        phase = np.concatenate([[0.0], np.cumsum(0.5 * (moved[1:] + moved[:-1]) * np.diff(time))])
        cycles = np.arange(1, int(phase[-1]))
        opened = {"rising": np.interp(cycles, phase, time), "time": time, "frequency": moved,
                  "opened": blocks.OPENING_AT}
        # the run with the bypass held closed ends early and is continued at its final frequency
        short = time <= blocks.OPENING_AT + blocks.HELD_SPAN
        rising = np.arange(1, int(8e9 * time[short][-1])) / 8e9
        closed = {"rising": rising, "time": time[short], "frequency": np.full(np.count_nonzero(short), 8e9)}
        return blocks.opening_figures(opened, closed)

    def test_step_count_and_decay(self):
        found = self.run_pair(-2e6, 1e-6)
        self.assertAlmostEqual(found["step_hz"], -2e6, delta=0.01e6)
        self.assertAlmostEqual(found["bypass_step_hz"], -2e6, delta=0.01e6)
        self.assertAlmostEqual(found["bypass_tau_s"], 1e-6, delta=0.01e-6)
        # half the frequency over the window between the marks
        start, stop = (blocks.OPENING_AT + mark * blocks.OPENING_CLOCK_S for mark in blocks.WINDOW_MARKS)
        expected = -2e6 * 1e-6 * (np.exp(-(start - blocks.OPENING_AT) / 1e-6)
                                  - np.exp(-(stop - blocks.OPENING_AT) / 1e-6)) / 2
        self.assertAlmostEqual(found["count_error"], expected, delta=0.01)

    def test_edges_must_span_the_window(self):
        with self.assertRaises(ValueError):
            blocks.cycles_between([1e-9, 2e-9], 0.5e-9, 1.5e-9)


if __name__ == "__main__":
    unittest.main()
