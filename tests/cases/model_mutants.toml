# Deliberate test bugs: single-line mutants of the Python in model/ and sahclk/. The runner,
# benches/python_mutants.py, applies each to a copy of the tree and runs the test suite there,
# which should fail on it. A mutant replaces one whole line (its indentation included) that must
# occur exactly once in its file, or the occurrence named.

# Phase noise and jitter

[[mutant]]
name = "jitter_band_from_1khz"
file = "model/noise.py"
find = 'BAND = (10e3, 20e6)'
replace = 'BAND = (1e3, 20e6)'

[[mutant]]
name = "edge_jitter_density_halved"
file = "model/noise.py"
find = '    return white_flicker(f, 2 * variance / rate, flicker)'
replace = '    return white_flicker(f, variance / rate, flicker)'

[[mutant]]
name = "ssb_without_the_half"
file = "model/noise.py"
find = '    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)'
replace = '    return 10 * np.log10(np.asarray(phase_psd, dtype=float))'

[[mutant]]
name = "dbc_to_phase_psd_without_the_two"
file = "model/noise.py"
find = '    return 2 * 10 ** (np.asarray(ssb, dtype=float) / 10)'
replace = '    return 10 ** (np.asarray(ssb, dtype=float) / 10)'

[[mutant]]
name = "timing_to_phase_without_2pi"
file = "model/noise.py"
find = '    return (TWO_PI * frequency) ** 2 * timing_psd'
replace = '    return frequency ** 2 * timing_psd'

[[mutant]]
name = "switched_slow_noise_share_not_squared"
file = "model/noise.py"
find = '    return white * share + slow * share ** 2'
replace = '    return white * share + slow * share'

[[mutant]]
name = "ltv_flicker_as_a_mean_square"
file = "model/noise.py"
find = '    flicker_part = np.mean(sensitivity * np.sqrt(flicker)) ** 2'
replace = '    flicker_part = np.mean(sensitivity ** 2 * flicker)'

[[mutant]]
name = "flicker_over_f_squared"
file = "model/noise.py"
find = '    return white + flicker / np.asarray(f, dtype=float)'
replace = '    return white + flicker / np.asarray(f, dtype=float) ** 2'

[[mutant]]
name = "jitter_integral_of_single_sideband"
file = "model/noise.py"
find = '    variance = np.trapezoid(2 * 10 ** (level / 10), grid)'
replace = '    variance = np.trapezoid(10 ** (level / 10), grid)'

[[mutant]]
name = "pump_gain_without_2pi"
file = "model/noise.py"
find = '    return loop.filter_impedance(f) * TWO_PI * tuning_gain(loop, f) / s * error_gain(loop, f)'
replace = '    return loop.filter_impedance(f) * tuning_gain(loop, f) / s * error_gain(loop, f)'

[[mutant]]
name = "feedback_timing_divided_by_n"
file = "model/noise.py"
find = '    return TWO_PI * loop.fref * reference_gain(loop, f)'
replace = '    return TWO_PI * loop.fref * reference_gain(loop, f) / loop.n'

# Jitter by source

[[mutant]]
name = "total_without_the_oscillator"
file = "sahclk/noise_budget.py"
find = 'ROWS = ["detector_pump", "filter", "oscillator", "dividers", "bias", "divider_bias", "buffer"]'
replace = 'ROWS = ["detector_pump", "filter", "dividers", "bias", "divider_bias", "buffer"]'

[[mutant]]
name = "total_without_the_pump"
file = "sahclk/noise_budget.py"
find = '    result["total"] = model.rms_sum(result[name] for name in ROWS)'
replace = '    result["total"] = model.rms_sum(result[name] for name in ROWS if name != "detector_pump")'

[[mutant]]
name = "total_without_the_divider_bias"
file = "sahclk/noise_budget.py"
find = 'ROWS = ["detector_pump", "filter", "oscillator", "dividers", "bias", "divider_bias", "buffer"]'
replace = 'ROWS = ["detector_pump", "filter", "oscillator", "dividers", "bias", "buffer"]'

[[mutant]]
name = "divider_bias_slope_left_per_percent"
file = "sahclk/noise_budget.py"
find = '    return model.log_interp(f, tail["frequency"], tail["psd"]) * (100 * slope["slope"]) ** 2'
replace = '    return model.log_interp(f, tail["frequency"], tail["psd"]) * slope["slope"] ** 2'

[[mutant]]
name = "divider_bias_through_the_oscillator_gain"
file = "sahclk/noise_budget.py"
find = '        "divider_bias": model.shaped(model.feedback_timing_gain(loop, f), divider_bias_timing(f, sources)),'
replace = '        "divider_bias": model.shaped(model.oscillator_gain(loop, f), divider_bias_timing(f, sources)),'

[[mutant]]
name = "bias_to_pump_ratio_not_squared"
file = "sahclk/noise_budget.py"
find = '    bias_pump = spectrum(bias["cp"]) * pump_ratio ** 2 * (skew * fref) ** 2'
replace = '    bias_pump = spectrum(bias["cp"]) * pump_ratio * (skew * fref) ** 2'

[[mutant]]
name = "filter_noise_through_the_pump_gain"
file = "sahclk/noise_budget.py"
find = '        "filter": model.shaped(model.control_gain(loop, f), spectrum(sources["filter"])),'
replace = '        "filter": model.shaped(model.pump_gain(loop, f), spectrum(sources["filter"])),'

[[mutant]]
name = "buffer_edges_at_the_reference_rate"
file = "sahclk/noise_budget.py"
find = '        "buffer": model.timing_to_phase(model.edge_timing_psd(f, buffer["variance"], buffer["flicker"], carrier), carrier),'
replace = '        "buffer": model.timing_to_phase(model.edge_timing_psd(f, buffer["variance"], buffer["flicker"], fref), carrier),'

[[mutant]]
name = "pump_on_time_counted_twice"
file = "sahclk/noise_budget.py"
find = '    share = detector["on_time"] * fref'
replace = '    share = 2 * detector["on_time"] * fref'

[[mutant]]
name = "coil_noise_of_tankp_on_both_sides"
file = "sahclk/noise_budget.py"
find = '        total += model.ltv_phase_psd(f, sensitivity, sources["coil"][node], 0.0)'
replace = '        total += model.ltv_phase_psd(f, sensitivity, sources["coil"]["tankp"], 0.0)'

[[mutant]]
name = "noise_fit_on_density_not_power"
file = "sahclk/noise_fits.py"
find = '    f, power = np.asarray(f, dtype=float), np.asarray(density, dtype=float) ** 2'
replace = '    f, power = np.asarray(f, dtype=float), np.asarray(density, dtype=float)'

[[mutant]]
name = "edge_window_not_halved"
file = "sahclk/noise_runs.py"
find = '        white = sum(result[node]["white"] / result[node]["capacitance"] ** 2 for node in nodes) * window / 2'
replace = '        white = sum(result[node]["white"] / result[node]["capacitance"] ** 2 for node in nodes) * window'

[[mutant]]
name = "edge_flicker_window_not_squared"
file = "sahclk/noise_runs.py"
find = '        flicker = sum(result[node]["flicker"] / result[node]["capacitance"] ** 2 for node in nodes) * window ** 2'
replace = '        flicker = sum(result[node]["flicker"] / result[node]["capacitance"] ** 2 for node in nodes) * window'

[[mutant]]
name = "isf_kick_of_half_the_charge"
file = "sahclk/isf.py"
find = '    peak = 2 * charge / width'
replace = '    peak = charge / width'

[[mutant]]
name = "dividers_driven_by_the_differential_peak"
file = "sahclk/isf.py"
find = '    result["peak"] /= 2'
replace = '    pass'

[[mutant]]
name = "pump_on_time_to_the_last_crossing"
file = "sahclk/noise_runs.py"
find = '    return float(edges[1] - edges[0])'
replace = '    return float(edges[-1] - edges[0])'

# Small-signal loop

[[mutant]]
name = "ladder_output_pole_on_r2"
file = "model/loop.py"
find = '    output_branch = output_admittance / (1 + r3 * output_admittance)'
replace = '    output_branch = output_admittance / (1 + r2 * output_admittance)'

[[mutant]]
name = "sampling_delay_of_a_whole_period"
file = "model/loop.py"
find = '        return 0.5 / self.fref + self.divider_delay'
replace = '        return 1 / self.fref + self.divider_delay'

[[mutant]]
name = "control_input_left_off_c3"
file = "model/loop.py"
find = '        return self.c3 + self.c_control'
replace = '        return self.c3'

[[mutant]]
name = "crossover_at_the_first_fall"
file = "model/loop.py"
find = '    index = below[-1]'
replace = '    index = below[0]'

[[mutant]]
name = "margin_branch_without_pi"
file = "model/loop.py"
find = '    phase -= np.round((phase[0] + np.pi) / TWO_PI) * TWO_PI'
replace = '    phase -= np.round(phase[0] / TWO_PI) * TWO_PI'

[[mutant]]
name = "rational_gain_without_c3"
file = "model/loop.py"
find = '        impedance_denominator = (s * self.c1 * (one + zero_time * s) + s * self.c2) * branch + output * (one + zero_time * s)'
replace = '        impedance_denominator = (s * self.c1 * (one + zero_time * s) + s * self.c2) * branch'

[[mutant]]
name = "wells_pole_left_off_the_gain"
file = "model/loop.py"
find = '        return (self.kvco_fast + (self.kvco - self.kvco_fast) / (1 + s * self.tau_control)) / (1 + s * self.well_time)'
replace = '        return self.kvco_fast + (self.kvco - self.kvco_fast) / (1 + s * self.tau_control)'

# Cycle-by-cycle step

[[mutant]]
name = "wells_at_the_varactor_bias_pace"
file = "model/step.py"
find = '            network[WELLS, [2, WELLS]] = [1 / loop.well_time, -1 / loop.well_time]'
replace = '            network[WELLS, [2, WELLS]] = [1 / loop.tau_control, -1 / loop.tau_control]'

[[mutant]]
name = "settling_time_to_the_last_edge_outside"
file = "model/step.py"
find = '    return float(times[outside[-1] + 1] - times[0])'
replace = '    return float(times[outside[-1]] - times[0])'

[[mutant]]
name = "overshoot_side_of_a_zero_first_error"
file = "model/step.py"
find = '    sign = np.sign(errors[0]) or -np.sign(step)'
replace = '    sign = np.sign(errors[0]) or np.sign(step)'

[[mutant]]
name = "locked_start_on_the_wrong_side"
file = "model/step.py"
find = '    phase = ((loop.divider_delay - pump.zero()) * target) % loop.n'
replace = '    phase = ((loop.divider_delay + pump.zero()) * target) % loop.n'

[[mutant]]
name = "pump_correction_of_swapped_edges"
file = "model/step.py"
find = '                kick = self.pump.correction(self.down_time - self.up_time) / self.loop.c1'
replace = '                kick = self.pump.correction(self.up_time - self.down_time) / self.loop.c1'

# Block measurements

[[mutant]]
name = "control_capacitance_without_2pi"
file = "sahclk/measure.py"
find = '    return admittance.imag / (2 * np.pi * f)'
replace = '    return admittance.imag / f'

[[mutant]]
name = "farthest_zero_charge_root"
file = "sahclk/measure.py"
find = '    offset = min(roots, key=lambda root: abs(root - picoseconds.mean()))'
replace = '    offset = max(roots, key=lambda root: abs(root - picoseconds.mean()))'

[[mutant]]
name = "power_without_detector_and_bias"
file = "sahclk/measure.py"
find = 'POWER_BLOCKS = ("vco", "outbuf", "ilfd", "tspc16", "pump", "pfd", "bias")'
replace = 'POWER_BLOCKS = ("vco", "outbuf", "ilfd", "tspc16", "pump")'

[[mutant]]
name = "power_takes_a_negative_current"
file = "sahclk/measure.py"
find = '    if not np.all(np.isfinite(values)) or np.any(values < 0):'
replace = '    if not np.all(np.isfinite(values)):'

[[mutant]]
name = "pump_charge_in_picocoulombs"
file = "sahclk/measure.py"
find = '    femtocoulombs = np.asarray(charges, dtype=float) * 1e15'
replace = '    femtocoulombs = np.asarray(charges, dtype=float) * 1e12'

[[mutant]]
name = "hold_tolerance_of_20mv"
file = "sahclk/measure.py"
find = 'HOLD_TOLERANCE = 0.01'
replace = 'HOLD_TOLERANCE = 0.02'

[[mutant]]
name = "supply_current_over_the_whole_run"
file = "sahclk/measure.py"
find = '                                (table["time"][window][-1] - table["time"][window][0]))'
replace = '                                (table["time"][-1] - table["time"][0]))'

[[mutant]]
name = "detector_supply_current_of_the_wrong_sign"
file = "sahclk/measure.py"
find = '    currents = {name: float(np.mean([-pump.window_integral(table["time"], table[f"i(vdd_{name})"], begin, end)'
replace = '    currents = {name: float(np.mean([pump.window_integral(table["time"], table[f"i(vdd_{name})"], begin, end)'

[[mutant]]
name = "divider_load_share_inverted"
file = "sahclk/measure.py"
find = '    return TRIAL_LOAD * (bare - whole) / (bare - loaded), whole, currents'
replace = '    return TRIAL_LOAD * (bare - loaded) / (bare - whole), whole, currents'

[[mutant]]
name = "fast_gain_step_of_twice_its_size"
file = "sahclk/measure.py"
find = '    high = volts + STEP_VOLTS'
replace = '    high = volts + 2 * STEP_VOLTS'

[[mutant]]
name = "frequency_from_falling_edges"
file = "sahclk/waveform.py"
find = '    edges = crossings(time, value, level, "rise")'
replace = '    edges = crossings(time, value, level, "fall")'

[[mutant]]
name = "static_phase_error_sign"
file = "sahclk/pump.py"
find = '        errors[volts] = -intercept / slope'
replace = '        errors[volts] = intercept / slope'

[[mutant]]
name = "spur_of_the_whole_index"
file = "sahclk/pump.py"
find = '    return 20 * np.log10(max(index / 2, 1e-12))'
replace = '    return 20 * np.log10(max(index, 1e-12))'

[[mutant]]
name = "ripple_phasor_conjugated"
file = "sahclk/pump.py"
find = '    return complex(fit[2], -fit[3]) / np.sinc(taps * step / period)'
replace = '    return complex(fit[2], fit[3]) / np.sinc(taps * step / period)'

[[mutant]]
name = "highpass_resistor_for_1ff"
file = "sahclk/settling.py"
find = '        f"Rhighpass highpass vss {time_constant / 1e-12:.6g}",'
replace = '        f"Rhighpass highpass vss {time_constant / 1e-15:.6g}",'

[[mutant]]
name = "worst_low_edge_is_the_lowest"
file = "sahclk/divider.py"
find = '    low = max(ranges, key=lambda entry: entry[0])'
replace = '    low = min(ranges, key=lambda entry: entry[0])'

[[mutant]]
name = "reference_step_of_60_degrees"
file = "sahclk/loop.py"
find = '        rise = first_edge + cycle * period + (step_degrees / 360 * period if late else 0)'
replace = '        rise = first_edge + cycle * period + (step_degrees / 180 * period if late else 0)'

# Replay of the sequencer's paths

[[mutant]]
name = "flat_counts_spanning_two"
file = "model/calibration.py"
find = '        if max(taken) - min(taken) >= 2:'
replace = '        if max(taken) - min(taken) >= 3:'

[[mutant]]
name = "end_band_departure_swapped"
file = "model/calibration.py"
find = '                    outcomes.add((0 if abs(2 * low - level) > abs(2 * high - level) else top, True))'
replace = '                    outcomes.add((0 if abs(2 * low - level) < abs(2 * high - level) else top, True))'

[[mutant]]
name = "flat_path_without_the_end_bands"
file = "model/calibration.py"
find = '        return (BAND_BITS + 2 * self.flat) * (SETTLE_CYCLES + BAND_WINDOW)'
replace = '        return BAND_BITS * (SETTLE_CYCLES + BAND_WINDOW)'

[[mutant]]
name = "confirm_tolerance_of_two"
file = "model/calibration.py"
find = 'CONFIRM_TOLERANCE = 1'
replace = 'CONFIRM_TOLERANCE = 2'

[[mutant]]
name = "park_counted_as_lock"
file = "model/calibration.py"
find = '        if self.park is not None:'
occurrence = 1
replace = '        if self.park == "ilfd_fail":'

[[mutant]]
name = "lock_count_of_at_least_the_window"
file = "model/calibration.py"
find = '        good = counted == window and np.all(nearest <= PHASE_OK_WINDOW)'
replace = '        good = counted >= window and np.all(nearest <= PHASE_OK_WINDOW)'

[[mutant]]
name = "lock_flag_without_its_synchroniser"
file = "model/calibration.py"
find = 'LOCKED_FLAG_CYCLES = CONSTANTS["locked_sync"] + 1'
replace = 'LOCKED_FLAG_CYCLES = 0'

[[mutant]]
name = "end_band_timeout_retried"
file = "model/calibration.py"
find = '            if band in (0, top):'
replace = '            if band in (0,):'

[[mutant]]
name = "acquisition_judged_past_the_timeout"
file = "model/calibration.py"
find = 'def acquire(loop, oscillator, hold_volts, start_phase, limit=ACQUIRE_CYCLES, pump=None, rails=None):'
replace = 'def acquire(loop, oscillator, hold_volts, start_phase, limit=4 * ACQUIRE_CYCLES, pump=None, rails=None):'

[[mutant]]
name = "reruns_skip_the_searches"
file = "model/calibration.py"
find = '        attempts = self.timeouts + 1'
replace = '        attempts = 1'

[[mutant]]
name = "band_wait_from_the_plan"
file = "model/calibration.py"
find = 'BAND_SETTLE_CYCLES = CONSTANTS["BandSettleCycles"]'
replace = 'BAND_SETTLE_CYCLES = 32'

# The divide-by-16's count in the divider search

[[mutant]]
name = "search_count_rising_crossings_only"
file = "sahclk/search_count.py"
find = '        kind = max(("rise", "fall"), key=lambda kind: min(distance(kind, first), distance(kind, second)))'
replace = '        kind = "rise"'

[[mutant]]
name = "search_count_trailing_stall_ignored"
file = "sahclk/search_count.py"
find = '    if np.count_nonzero(rising > marks[-1]) > ratio + 1:'
replace = '    if False:'

[[mutant]]
name = "search_count_span_before_judging_counts"
file = "sahclk/search_count.py"
find = '        wrong = any(first < end and second > max(start, judge_start) for first, second in spans)'
replace = '        wrong = any(first < end and second > judge_start for first, second in spans)'

[[mutant]]
name = "search_count_highest_past_a_miscount"
file = "sahclk/search_count.py"
find = '            break'
replace = '            continue'
