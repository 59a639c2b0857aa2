"""Block parameters at one corner for the real-number model of the chain."""

import itertools
import math
import os
import re
import select
import subprocess
import sys
import time

import numpy as np

from giamix import design

VCM = design.VCM
VREFP = design.VREFP
VREFN = design.VREFN
CLOCK_PERIOD = 1 / design.CLOCK_HZ
BOLTZMANN = 1.380649e-23

SAMPLE_OHM = 22e3           # electrode stand-in of the noise run
RDAC1_LOAD = 13e3
RDAC2_LOAD = 210.9e3
SWITCH_CURRENT = 5e-6       # self-test current
MIXER_CURRENT = 10e-6       # above the largest Rmix current
CAPACITOR_AT_HZ = 1e6
NGSPICE_MINUTES = 5

# OP-AMPS
GAIN_FLOOR = 0.1            # the output range ends where the gain falls to this fraction
SERVO_GAIN = 1000           # volts of drive for each volt of output error, before the limit
SERVO_SPAN = 0.1            # drive limit around the rest input
SERVO_TOLERANCE = 1e-7      # output error left in the servo equation
SERVO_STEPS = 60

# NOISE
NOISE_AT_HZ = 10e3
NOISE_CHECK_HZ = (3e3, 10e3, 30e3, 100e3, 300e3, 1e6, 3e6)

# COMPARATOR
PRESET_V = 0.1              # input of the clocks that set the previous decision
THRESHOLD_BRACKET = (-30e-3, 30e-3)     # wide enough for a mismatch sample of latch and preamp
THRESHOLD_RESOLUTION = 2e-6
THRESHOLD_POINTS = 1          # one input a search in each run: a run costs less than the decisions it holds
INPUT_CHANGE = 55e-9        # after each rising clk edge, once the latch has reset
GRID_STEP = 50e-12
GRID_START = 0.3e-9         # after the clk pin edge starts
GRID_SPAN = 2.5e-9
DELAY_LEVELS = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3)

# LO
LO_HZ = 300e3
LO_EDGE = 2e-9
LO_RISE_AT = 0.1e-6


def level_name(level):
    """0.1e-3 gives 0p1mv, 10e-3 gives 10mv."""
    return f"{level * 1e3:g}mv".replace(".", "p")


PARAMETER_NAMES = (
    "tia_gain", "tia_gbw_hz", "tia_out_high_v", "tia_out_low_v", "tia_offset_v",
    "rf_ohm", "cf_f", "rtest_ohm",
    "test_switch_ohm", "test_switch_high_ohm", "test_switch_low_ohm",
    "test_far_switch_high_ohm", "test_far_switch_low_ohm",
    "tia_noise_current_a_rthz", "tia_noise_voltage_v_rthz", "tia_noise_fit_error_pct",
    "tia_noise_sample_share_pct", "tia_noise_rf_share_pct",
    "tia_noise_sample_thermal_ratio", "tia_noise_rf_thermal_ratio",
    "mixer_ron_ohm", "mixer_ron_lo_high_ohm", "mixer_ron_lo_low_ohm",
    "lo_dead_time_s", "lo_delay_s",
    "rin_ohm", "rmix_ohm", "rdac1_ohm", "c1_f", "r2_ohm", "rdac2_ohm", "c2_f",
    "dac2_pp_s", "dac2_pn_s", "dac2_np_s", "dac2_nn_s",
    "int1_gain", "int1_gbw_hz", "int1_swing_v", "int1_offset_v",
    "int2_gain", "int2_gbw_hz", "int2_swing_v", "int2_offset_v",
    "comparator_offset_v", "comparator_hysteresis_v", "comparator_hysteresis_resolution_v",
    "dac_rise_delay_s", "dac_fall_delay_s", "dac_rise_delay_n_s", "dac_fall_delay_n_s",
    "dac_ron_ohm",
) + tuple(f"dac_{edge}_delay_{level_name(level)}_s" for level in DELAY_LEVELS for edge in ("rise", "fall"))


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


# NGSPICE RUNS

ERROR_LINE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
    r"unable to open|^\s*too (few|many) parameters|too many args|from checkvalid", re.I)


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_deck(text, work_dir, name):
    """Write name.sp into work_dir, run ngspice -b on it there and return its log."""
    deck = os.path.join(work_dir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=work_dir, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    with open(os.path.join(work_dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = log_errors(log)
    if errors:
        raise SimulationError(f"{name}: {errors[0]}")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}")
    return log


class Session:
    """An ngspice process in pipe mode on one deck, driven by batches of commands.

    The deck's .control block runs at start. A batch ends with an echo of a marker, and its output
    is complete once the marker line arrives. Every batch is checked for errors, and the whole
    exchange goes to name.log.
    """

    def __init__(self, text, work_dir, name):
        self.name = name
        self.count = 0
        self.pending = b""
        deck = os.path.join(work_dir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        self.log = open(os.path.join(work_dir, f"{name}.log"), "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=work_dir, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SimulationError("ngspice is not on the path") from None
        try:
            self.command()
        except BaseException:
            self.abort()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.abort()

    def command(self, *lines):
        """Run the lines in order and return what ngspice printed for them."""
        self.count += 1
        marker = f"giamix_batch_{self.count}_done"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.name}: ngspice stopped early") from None
        output = self.read_until(f"\n{marker}\n".encode())
        errors = log_errors(output)
        if errors:
            raise SimulationError(f"{self.name}: {errors[0]}")
        return output

    def read_until(self, end):
        deadline = time.monotonic() + NGSPICE_MINUTES * 60
        stream = self.process.stdout.fileno()
        while end not in self.pending:
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                raise SimulationError(f"{self.name}: a command ran over {NGSPICE_MINUTES} minutes")
            ready, _, _ = select.select([stream], [], [], remaining)
            if not ready:
                continue
            chunk = os.read(stream, 1 << 16)
            if not chunk:
                raise SimulationError(f"{self.name}: ngspice stopped early")
            self.pending += chunk
            self.log.write(chunk.decode(errors="replace"))
        head, _, self.pending = self.pending.partition(end)
        return head.decode(errors="replace") + "\n"

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
            rest, _ = self.process.communicate(timeout=60)
        except (OSError, ValueError, subprocess.TimeoutExpired):
            self.abort()
            raise SimulationError(f"{self.name}: ngspice did not quit") from None
        self.log.write(rest.decode(errors="replace"))
        self.log.close()
        if self.process.returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exit code {self.process.returncode}")

    def abort(self):
        self.process.kill()
        try:
            self.process.communicate(timeout=60)
        except (OSError, ValueError, subprocess.TimeoutExpired):
            pass
        self.log.close()


PWL_CHUNK = 200             # points a line, as alter refuses lines of about 900 words


def alter_pwl(source, points):
    """Commands that give a PWL source new points, each an already formatted 'time value' pair.

    The points go in chunk by chunk through alter's bracket list and are read back from the source
    into one vector, which the source then takes. let would read some numbers one bit away from
    the netlist parser, and a nearly metastable decision turns that into a different delay. The
    last command prints pwl_check, the mean of the source's values weighted by their index.
    """
    commands = [f"let pwl_points = vector({2 * len(points)})", "let pwl_at = 0"]
    for start in range(0, len(points), PWL_CHUNK):
        commands += [f"alter {source} pwl = [ {' '.join(points[start:start + PWL_CHUNK])} ]",
                     f"let pwl_part = @{source}[pwl]",
                     "let pwl_index = 0",
                     "while pwl_index < length(pwl_part)",
                     "let pwl_points[pwl_at] = pwl_part[pwl_index]",
                     "let pwl_at = pwl_at + 1",
                     "let pwl_index = pwl_index + 1",
                     "end"]
    return commands + [f"alter {source} pwl = pwl_points",
                       f"let pwl_check = mean(@{source}[pwl] * vector(length(@{source}[pwl])))", "print pwl_check"]


def pwl_check(points):
    values = [float(value) for point in points for value in point.split()]
    return sum(index * value for index, value in enumerate(values)) / len(values)


def set_pwl(session, source, points):
    log = session.command(*alter_pwl(source, points))
    expected, found = pwl_check(points), printed_values(log, ["pwl_check"])["pwl_check"]
    if not math.isclose(found, expected, rel_tol=1e-9, abs_tol=1e-18):
        raise SimulationError(f"{session.name}: {source} took other points than those sent")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(log, names):
    """The values that a log prints as 'name = number', for every name asked."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not found:
            raise ValueError(f"no value printed for {name}")
        if len(set(found)) > 1:
            raise ValueError(f"{name} printed with different values: {', '.join(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise ValueError(f"{name} = {found[0]} is not a number")
        values[name] = float(found[0])
    return values


def read_table(path, columns):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames.

    Each name in columns must head its column, in order after the scale; a complex vector heads
    two columns (real and imaginary) and comes back complex.
    """
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no table written")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows")
    heads = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(heads):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, {len(heads)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    table = {"scale": data[:, 0]}
    index = 1
    for name in columns:
        width = 2 if index + 1 < len(heads) and heads[index + 1].lower() == heads[index].lower() else 1
        if heads[index].lower() != name.lower():
            raise ValueError(f"{path}: column {index + 1} is {heads[index]}, {name} expected")
        table[name] = data[:, index] + 1j * data[:, index + 1] if width == 2 else data[:, index]
        index += width
    if index != len(heads):
        raise ValueError(f"{path}: {len(heads) - index} columns not asked for")
    return table


def read_raw(path):
    """Vectors of a real ASCII rawfile from ngspice's write, as name -> array."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: no rawfile written")
    with open(path) as handle:
        text = handle.read()
    head, found, body = text.partition("\nValues:\n")
    variables = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not (found and variables and points and "\nVariables:\n" in head):
        raise ValueError(f"{path}: not an ASCII rawfile")
    if not re.search(r"^Flags:\s*real", head, re.M):
        raise ValueError(f"{path}: complex rawfile, real expected")
    count, length = int(variables[1]), int(points[1])
    names = [line.split()[1] for line in head.split("\nVariables:\n")[1].strip().splitlines()]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    tokens = body.split()
    if len(tokens) != length * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, {length * (count + 1)} expected")
    try:
        values = np.array(tokens, dtype=float).reshape(length, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    return {name: values[:, index] for index, name in enumerate(names)}


# EXTRACTION

def first_crossing(t, y, level, rising, start, stop):
    """First time in [start, stop] at which y crosses level in the given direction."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float) - level
    if rising:
        steps = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        steps = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    times = t[steps] - y[steps] * (t[steps + 1] - t[steps]) / (y[steps + 1] - y[steps])
    inside = times[(times >= start) & (times <= stop)]
    if not len(inside):
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level:.4g} between {start:.6g} and {stop:.6g} s")
    return float(inside[0])


def range_end(levels, gains, reached, floor):
    """Output at which the incremental gain falls to floor, from targets stepped outward.

    levels and gains run outward from the centre, and only the last gain lies under the floor;
    reached is the output that the last target actually gave. The crossing is interpolated in
    log gain against output.
    """
    if len(levels) < 2 or len(levels) != len(gains):
        raise ValueError("a range needs a point above the floor and one below")
    inside, outside = gains[-2], gains[-1]
    if not (outside < floor <= inside) or any(gain < floor for gain in gains[:-1]):
        raise ValueError(f"the gains {gains[-2]:.4g} and {gains[-1]:.4g} do not bracket the floor {floor:.4g}")
    ratio = math.log(inside / floor) / math.log(inside / max(outside, 1e-30))
    return levels[-2] + ratio * (reached - levels[-2])


def servo_point(measure, target, guess, rest, sign):
    """Drive at which a limited servo would hold an op-amp's output at target, and that output.

    The servo sets drive = rest + SERVO_SPAN * tanh(u), with u = SERVO_GAIN / SERVO_SPAN * sign *
    (output - target), where sign is +1 for an inverting amplifier and -1 for a non-inverting one.
    measure(drive) gives the output and d output / d drive at a fixed drive. Newton steps on u
    inside a bracket solve the servo equation. Beyond the output's reach tanh rounds to 1, so the
    drive sits on its limit as it did under the servo.
    """
    scale = SERVO_SPAN / SERVO_GAIN
    ratio = min(max((guess - rest) / SERVO_SPAN, -1 + 1e-12), 1 - 1e-12)
    u, low, high = math.atanh(ratio), -math.inf, math.inf
    for _ in range(SERVO_STEPS):
        drive = rest + SERVO_SPAN * math.tanh(u)
        output, slope = measure(drive)
        residual = output - target - sign * scale * u
        if abs(residual) <= SERVO_TOLERANCE:
            return drive, output

        derivative = slope * SERVO_SPAN * (1 - math.tanh(u) ** 2) - sign * scale
        if derivative * sign >= 0:
            raise ValueError(f"the output moves with the drive at {slope:.4g} V/V, against the servo")

        # narrow the bracket, the residual falling with u when sign is +1
        if (residual > 0) == (sign > 0):
            low = u
        else:
            high = u
        # A Newton step heads for the open side of the bracket, so only an overshoot past its other
        # end falls back to halving, which is done on the drive because u can span decades.
        u = u - residual / derivative
        if not low < u < high:
            middle = (math.tanh(low) + math.tanh(high)) / 2
            u = math.atanh(middle) if abs(middle) < 1 else (low + high) / 2
    raise ValueError(f"no servo point for {target:.6g} V after {SERVO_STEPS} steps")


def open_loop(frequency, response):
    """DC gain and unity-gain frequency of an open-loop AC response (log-log interpolation)."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(response))
    if magnitude[0] <= 1:
        raise ValueError(f"the response starts at {magnitude[0]:.3g}, below unity")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise ValueError("the response never falls below unity")
    i = below[0]
    ratio = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    unity = math.exp(math.log(frequency[i - 1]) + ratio * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return float(magnitude[0]), unity


def feedback_impedance(frequency, rf, cf):
    """Rf parallel Cf."""
    return rf / (1 + 2j * math.pi * np.asarray(frequency, dtype=float) * rf * cf)


def noise_terms(frequency, rf, cf, source):
    """Output weights of the input current and voltage noise densities for the TIA."""
    zf = feedback_impedance(frequency, rf, cf)
    return np.abs(zf) ** 2, np.abs(1 + zf / source) ** 2


def interpolate_density(frequency, density, at):
    """Density at the frequencies at, interpolated in log-log."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise ValueError("a fit frequency lies outside the noise sweep")
    if np.any(density <= 0):
        raise ValueError("the noise density is not positive")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def noise_split(frequency, current_part, voltage_part, rf, cf, source, at=NOISE_AT_HZ, check_at=NOISE_CHECK_HZ):
    """White input current and voltage noise densities (A^2/Hz, V^2/Hz) of the TIA.

    current_part is the output density of the sources at WE (the feedback network) and
    voltage_part that of the op-amp and its bias. S_i and S_e are read at the frequency at, and
    the error is the worst deviation in percent of |Zf|^2 S_i + |1 + Zf/Zs|^2 S_e from the sum of
    the two parts over check_at.
    """
    current_weight, voltage_weight = noise_terms(at, rf, cf, source)
    s_current = float(interpolate_density(frequency, current_part, at)[0] / current_weight)
    s_voltage = float(interpolate_density(frequency, voltage_part, at)[0] / voltage_weight)
    current_weight, voltage_weight = noise_terms(check_at, rf, cf, source)
    fitted = current_weight * s_current + voltage_weight * s_voltage
    measured = interpolate_density(frequency, np.asarray(current_part) + np.asarray(voltage_part), check_at)
    return s_current, s_voltage, float(np.max(np.abs(fitted / measured - 1)) * 100)


def lo_edge_timing(t, lo, lon, lop, lobn, lobp, half, edge_time, rising, window):
    """Dead time and delay at one lo pin edge.

    Both gates of a pair must be off for the pair to be off (nfet gate below half, pfet gate above),
    and either gate on turns it on. At a rising lo edge the lob pair goes off and the lo pair on,
    and the other way round at a falling edge. Returns (dead time, pin to mid-dead delay).
    """
    pin = first_crossing(t, lo, half, rising, edge_time - window, edge_time + window)
    stop = pin + window
    off_n, off_p, on_n, on_p = (lobn, lobp, lon, lop) if rising else (lon, lop, lobn, lobp)
    off = max(first_crossing(t, off_n, half, False, pin, stop), first_crossing(t, off_p, half, True, pin, stop))
    on = min(first_crossing(t, on_n, half, True, pin, stop), first_crossing(t, on_p, half, False, pin, stop))
    return on - off, (on + off) / 2 - pin


def bisect_thresholds(decide, brackets, resolution, points=1):
    """Inputs at which several decisions turn from 0 to 1, searched in step.

    Each round tries points inputs spread evenly inside every bracket. decide takes the inputs
    of all searches in one list, search after search, and returns their decisions (True for 1).
    Every bracket (low, high) must hold its threshold: a search that never sees both decisions
    fails. Returns the final brackets, each no wider than resolution.
    """
    brackets = [list(bracket) for bracket in brackets]
    seen = [[False, False] for _ in brackets]
    while any(high - low > resolution for low, high in brackets):
        tried = [[low + (high - low) * (index + 1) / (points + 1) for index in range(points)]
                 for low, high in brackets]
        decisions = decide([value for values in tried for value in values])
        if len(decisions) != len(brackets) * points:
            raise ValueError(f"{len(decisions)} decisions for {len(brackets) * points} inputs")
        for search, (bracket, flags, values) in enumerate(zip(brackets, seen, tried)):
            if bracket[1] - bracket[0] <= resolution:
                continue
            ones = [value for value, decision in zip(values, decisions[search * points:(search + 1) * points])
                    if decision]
            zeros = [value for value, decision in zip(values, decisions[search * points:(search + 1) * points])
                     if not decision]
            if ones:
                bracket[1] = min(ones)
                flags[1] = True
            if zeros:
                below = [value for value in zeros if value < bracket[1]]
                if below:
                    bracket[0] = max(below)
                flags[0] = True
    for bracket, flags in zip(brackets, seen):
        if not all(flags):
            raise ValueError(f"the threshold lies outside the bracket, ending at "
                             f"{bracket[0]:.6g} to {bracket[1]:.6g} V")
    return [tuple(bracket) for bracket in brackets]


def threshold_figures(after_one, after_zero):
    """Offset and hysteresis from the final brackets after a 1 and after a 0.

    Each threshold is the middle of its bracket, so the hysteresis is good to half the sum of
    the two widths, which is given as its resolution.
    """
    one, zero = sum(after_one) / 2, sum(after_zero) / 2
    return {
        "comparator_offset_v": (one + zero) / 2,
        "comparator_hysteresis_v": one - zero,
        "comparator_hysteresis_resolution_v": (after_one[1] - after_one[0] + after_zero[1] - after_zero[0]) / 2,
    }


# PARAMETER FILES

def write_params(path, params, corner=None):
    """One 'name value' line for each parameter, sorted, after a comment line."""
    label = corner or os.environ.get("SIGNOFF_CORNER", "unknown corner")
    lines = [f"# block parameters, {label}, written by giamix.blocks"]
    for name in sorted(params):
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params_file(path, required=()):
    """Parameters from a file of write_params; '#' comments and blank lines are skipped."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2 or not re.fullmatch(r"[A-Za-z_]\w*", fields[0]):
                raise ValueError(f"{path}:{number}: not a 'name value' line: {line.strip()!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
            if fields[0] in params:
                raise ValueError(f"{path}:{number}: {fields[0]} given twice")
            params[fields[0]] = value
    missing = [name for name in required if name not in params]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return params


# DECKS

def deck_head(title, header, netlist):
    return f"""{title}
.include "{header}"
.include "{netlist}"

* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
vpd pd 0 0
vvcm vcm 0 {VCM}
vvrefp vrefp 0 {VREFP}
vvrefn vrefn 0 {VREFN}
"""


def receiver(node):
    """Diode stand-in for a bias output whose block is not in the deck."""
    return (f"xload_{node} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 "
            f"ad=1.16 as=1.16 pd=8.58 ps=8.58\n")


DRIVE = """
* INPUT DRIVE
* One source sets the input at DC and carries the AC source, so every AC run sees the loop open.
* Its DC value is stepped until the output sits where a limited servo would have held it.
vdrive {input} 0 dc {rest} ac 1
"""

# With keepopinfo an AC run leaves its operating point as a plot, so one run gives the output
# and the gain.
SESSION_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option keepopinfo
.endc
.end
"""


def tia_deck(header, netlist):
    """TIA op-amp with its feedback network and loads, loop open at the inverting input."""
    return deck_head("* Giamix block parameters, TIA op-amp", header, netlist) + f"""
* BIAS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
{receiver("ib_int1")}{receiver("ib_int2")}{receiver("ib_cmp")}
* TIA OP-AMP
* The feedback network's WE end sits on an AC ground at vcm, so vt carries Rf || Cf as in the loop.
xtia vdd 0 pd ib_tia vcm tia_inn tia_vt tia_opamp
xtia_feedback tia_we tia_vt tia_tsta tia_tstb 0 tia_feedback
vtia_we tia_we 0 {VCM}
vtia_tstb tia_tstb 0 {VCM}
ctia_tsta tia_tsta 0 20f
rtia_in tia_vt vcm 10k
rtia_mix tia_vt vcm 50k
ctia_vt tia_vt 0 120f
""" + DRIVE.format(input="tia_inn", rest=VCM) + SESSION_CONTROL


def integrator_deck(header, netlist, stage):
    """One integrator op-amp with its own network and the loads of the next stage, loop open."""
    bias = {1: "ib_int1", 2: "ib_int2"}[stage]
    others = [node for node in ("ib_tia", "ib_int1", "ib_int2", "ib_cmp") if node != bias]
    if stage == 1:
        loads = f"""vvg vg 0 {VCM}
xnet1 vcm vcm vg vg vcm vcm vg vg outp outn 0 int1_network
xnet2 outp outn vcm vcm vg vg vg vg 0 int2_network
cw_outp outp 0 60f
cw_outn outn 0 60f
"""
    else:
        loads = f"""vvg vg 0 {VCM}
xnet2 vcm vcm vcm vcm vg vg outp outn 0 int2_network
cw_outp outp 0 40f
cw_outn outn 0 40f
xcomparator vdd vdd 0 pd ib_cmp 0 outn outp cmp_dout cmp_qd cmp_qbd comparator
"""
        others.remove("ib_cmp")
    return deck_head(f"* Giamix block parameters, integrator {stage} op-amp", header, netlist) + f"""
* BIAS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
{"".join(receiver(node) for node in others)}
* OP-AMP
* The network's virtual grounds sit on an AC ground, so the capacitors load the outputs as in the loop.
eamp_p inp vcm diff 0 0.5
eamp_n inn vcm diff 0 -0.5
xamp vdd 0 pd {bias} inp inn outp outn vcm int_opamp

* LOADS
{loads}
* At a fixed drive this op-amp's operating point needs gmin stepping, so noopiter skips the direct
* Newton attempt.
.option noopiter
""" + DRIVE.format(input="diff", rest=0) + SESSION_CONTROL


STATIC_FIXTURES = f"""
* TIA NOISE, CLOSED LOOP ON THE SAMPLE
xnz_bias vdd 0 pd nz_ib_tia nz_ib_int1 nz_ib_int2 nz_ib_cmp bias
{receiver("nz_ib_int1")}{receiver("nz_ib_int2")}{receiver("nz_ib_cmp")}
xnz_tia vdd 0 pd nz_ib_tia vcm nz_we nz_vt tia_opamp
xnz_feedback nz_we nz_vt nz_tsta nz_tstb 0 tia_feedback
vnz_tstb nz_tstb 0 {VCM}
cnz_tsta nz_tsta 0 20f
cnz_we nz_we 0 150f
cnz_vt nz_vt 0 120f
rnz_in nz_vt vcm 10k
rnz_mix nz_vt vcm 50k
vce nz_ce 0 dc {VCM} ac 1
rsample nz_ce nz_we {SAMPLE_OHM:g}

* FEEDBACK NETWORK
vfb_we fb_we 0 dc {VCM} ac 1
vfb_vt fb_vt 0 {VCM + 0.05:g}
vfb_tsta fb_tsta 0 {VCM}
vfb_tstb fb_tstb 0 {VREFP}
xfb fb_we fb_vt fb_tsta fb_tstb 0 tia_feedback

* FIRST INTEGRATOR NETWORK
* 50 mV across every resistor, from 0.95 V ends into virtual grounds at 0.9 V
vn1_vt n1_vt 0 {VCM + 0.05:g}
vn1_cm n1_cm 0 {VCM + 0.05:g}
vn1_mixa n1_mixa 0 {VCM}
vn1_mixb n1_mixb 0 {VCM}
vn1_dacp n1_dacp 0 {VCM + 0.05:g}
vn1_dacn n1_dacn 0 {VCM + 0.05:g}
vn1_vgp n1_vgp 0 dc {VCM} ac 1
vn1_vgn n1_vgn 0 dc {VCM} ac 1
vn1_outp n1_outp 0 {VCM}
vn1_outn n1_outn 0 {VCM}
xn1 n1_vt n1_cm n1_mixa n1_mixb n1_dacp n1_dacn n1_vgp n1_vgn n1_outp n1_outn 0 int1_network

* SECOND INTEGRATOR NETWORK
vn2_inp n2_inp 0 {VCM + 0.05:g}
vn2_inn n2_inn 0 {VCM + 0.05:g}
vn2_dacp n2_dacp 0 {VCM + 0.05:g}
vn2_dacn n2_dacn 0 {VCM + 0.05:g}
vn2_vgp n2_vgp 0 dc {VCM} ac 1
vn2_vgn n2_vgn 0 dc {VCM} ac 1
vn2_outp n2_outp 0 {VCM}
vn2_outn n2_outn 0 {VCM}
xn2 n2_inp n2_inn n2_dacp n2_dacn n2_vgp n2_vgn n2_outp n2_outn 0 int2_network

* SELF-TEST SWITCH
* WE held at vcm, 5 uA through the WE switch and through the far-end switch, test_pol high first
vsw_en sw_en 0 {{vdd}}
vsw_pol sw_pol 0 {{vdd}}
vsw_we sw_we 0 {VCM}
isw_near 0 sw_tsta {SWITCH_CURRENT:g}
isw_far sw_tstb 0 {SWITCH_CURRENT:g}
xsw vdd 0 pd sw_en sw_pol sw_we sw_tsta sw_tstb vrefp vrefn vcm selftest_switch

* MIXER WITH STATIC CLOCKS
* Each output sinks 10 uA through the closed gate pair of its side, lo high first.
vmx_lo mx_lo 0 {{vdd}}
xmx_clocks vdd 0 pd 0 mx_lo mx_clk mx_lon mx_lop mx_lobn mx_lobp clock_buffer
vmx_sig mx_sig 0 {VCM}
vmx_a mx_sig mx_ina 0
vmx_b mx_sig mx_inb 0
xmx mx_ina mx_inb mx_outp mx_outn mx_lon mx_lop mx_lobn mx_lobp 0 vdd mixer
imx_p mx_outp 0 {MIXER_CURRENT:g}
imx_n mx_outn 0 {MIXER_CURRENT:g}
"""

STATIC_FIGURES = {
    "rf": "(v(fb_vt) - v(fb_we)) / -i(vfb_vt)",
    "rtest": "(v(fb_tstb) - v(fb_tsta)) / -i(vfb_tstb)",
    "rin_p": "(v(n1_vt) - v(n1_vgp)) / -(i(vn1_vt) + i(vn1_mixa))",
    "rin_n": "(v(n1_cm) - v(n1_vgn)) / -(i(vn1_cm) + i(vn1_mixb))",
    "rmix_p": "(v(n1_vt) - v(n1_mixa)) / i(vn1_mixa)",
    "rmix_n": "(v(n1_cm) - v(n1_mixb)) / i(vn1_mixb)",
    "rdac1_p": "(v(n1_dacp) - v(n1_vgp)) / -i(vn1_dacp)",
    "rdac1_n": "(v(n1_dacn) - v(n1_vgn)) / -i(vn1_dacn)",
    "r2_p": "(v(n2_inp) - v(n2_vgp)) / -i(vn2_inp)",
    "r2_n": "(v(n2_inn) - v(n2_vgn)) / -i(vn2_inn)",
    "switch": f"abs(v(sw_tsta) - v(sw_we)) / {SWITCH_CURRENT:g}",
    "far_high": f"(v(vrefp) - v(sw_tstb)) / {SWITCH_CURRENT:g}",
    "far_low": f"(v(sw_tstb) - v(vrefn)) / {SWITCH_CURRENT:g}",
}


def print_lines(suffix, names):
    lines = [f"let {name}_{suffix} = {STATIC_FIGURES[name]}" for name in names]
    lines.append("print " + " ".join(f"{name}_{suffix}" for name in names))
    return "\n".join(lines)


def static_deck(header, netlist):
    """Operating points of the passive blocks and switches, their AC currents, and the TIA noise."""
    first = [name for name in STATIC_FIGURES if name != "far_low"]
    second = ["rf", "rtest", "switch", "far_low"]
    return deck_head("* Giamix block parameters, networks, switches and TIA noise", header, netlist) + \
        STATIC_FIXTURES + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
op
{print_lines("first", first)}
alter vfb_vt dc = {VCM - 0.05:g}
alter vfb_tstb dc = {VREFN}
alter vsw_pol dc = 0
alter isw_near dc = {-SWITCH_CURRENT:g}
alter isw_far dc = {-SWITCH_CURRENT:g}
op
{print_lines("second", second)}

* SECOND DAC COUPLING
* One DAC end at a time 50 mV above the rest, so each resistor shows on the virtual ground it
* really reaches.
alter vn2_inp dc = {VCM}
alter vn2_inn dc = {VCM}
alter vn2_dacn dc = {VCM}
op
let dac2_pp = i(vn2_vgp) / 0.05
let dac2_np = i(vn2_vgn) / 0.05
print dac2_pp dac2_np
alter vn2_dacp dc = {VCM}
alter vn2_dacn dc = {VCM + 0.05:g}
op
let dac2_pn = i(vn2_vgp) / 0.05
let dac2_nn = i(vn2_vgn) / 0.05
print dac2_pn dac2_nn

* MIXER
dc vmx_sig {VCM} {VCM + 0.1:g} 0.05
wrdata mixer_lo_high.txt v(mx_outp) v(mx_outn)
alter vmx_lo dc = 0
dc vmx_sig {VCM} {VCM + 0.1:g} 0.05
wrdata mixer_lo_low.txt v(mx_outp) v(mx_outn)

* CAPACITORS
ac dec 10 10k 10meg
wrdata capacitors.txt i(vfb_vt) i(vn1_outn) i(vn1_outp) i(vn2_outn) i(vn2_outp)

* NOISE
noise v(nz_vt) vce dec 20 1k 10meg 1
setplot previous
set filetype=ascii
write noise.raw
.endc
.end
"""


def clock_source(name, node, edges, stop):
    """Clock pin with 1 ns edges rising at each time of edges, half a period high."""
    points = ["0 0"]
    for start in edges:
        points += [f"{start:.6e} 0", f"{start + 1e-9:.6e} {{vdd}}",
                   f"{start + CLOCK_PERIOD / 2:.6e} {{vdd}}", f"{start + CLOCK_PERIOD / 2 + 1e-9:.6e} 0"]
    points.append(f"{stop:.6e} 0")
    return f"{name} {node} 0 pwl({' '.join(points)})\n"


def grid_points(edges, start, span, step):
    """Breakpoints every step through span, from start after each time of edges."""
    count = int(round(span / step))
    times = [edge + start + index * step for edge in edges for index in range(count + 1)]
    return ["0 0"] + [f"{time:.6e} 0" for time in times]


def step_grid(name, edges, start, span, step):
    return (f"v{name} {name} 0 pwl({' '.join(grid_points(edges, start, span, step))})\n"
            f"r{name} {name} 0 1meg\n")


def input_points(values, edges):
    """Differential input around vcm, holding values[k] through the decision at edges[k]."""
    points = [f"0 {values[0]:.9e}"]
    for previous, value, edge in zip(values, values[1:], edges):
        change = edge + INPUT_CHANGE
        points += [f"{change:.6e} {previous:.9e}", f"{change + 1e-9:.6e} {value:.9e}"]
    return points


def input_source(values, edges):
    return (f"vdiff diff 0 pwl({' '.join(input_points(values, edges))})\n"
            "einp inp vcm diff 0 0.5\n"
            "einn inn vcm diff 0 -0.5\n")


STEP_GRID_NOTE = """
* STEP GRID
* Breakpoints every 50 ps through each latch decision. Without them ngspice steps over the
* regeneration, and inputs under 0.1 mV decide the wrong way.
"""


def clock_edges(count):
    return [5e-9 + index * CLOCK_PERIOD for index in range(count)]


COMPARATOR_FIXTURE = f"""
* BIAS
xbias vdd 0 pd ib_tia ib_int1 ib_int2 ib_cmp bias
{receiver("ib_tia")}{receiver("ib_int1")}{receiver("ib_int2")}
* CLOCK BUFFER
xclocks vdd 0 pd clk_pin 0 clk lon lop lobn lobp clock_buffer
cw_clk clk 0 60f

* COMPARATOR AND DAC DRIVER
xcomparator vdd vdd 0 pd ib_cmp clk inp inn dout qd qbd comparator
xdac vdd 0 pd qd qbd vrefp vrefn dac1p dac1n dac2p dac2n dac_driver
cdout dout 0 0.5p
cw_qd qd 0 30f
cw_qbd qbd 0 30f
rdac1p dac1p vcm {RDAC1_LOAD:g}
rdac1n dac1n vcm {RDAC1_LOAD:g}
rdac2p dac2p vcm {RDAC2_LOAD:g}
rdac2n dac2n vcm {RDAC2_LOAD:g}
cw_dac1p dac1p 0 40f
cw_dac1n dac1n 0 40f
cw_dac2p dac2p 0 40f
cw_dac2n dac2n 0 40f
"""


def decision_sequence(after_one, after_zero):
    """For each pair of tests: a large 1, the test after a 1, a large 0, the test after a 0."""
    values = []
    for one, zero in zip(after_one, after_zero):
        values += [PRESET_V, one, -PRESET_V, zero]
    return values


def delay_sequence(after_one, after_zero):
    """Inputs, expected bits and the (rise, fall) clock of each level for the delay run.

    After a large 0, each level is tried as a 1 and then as a 0, so every clock has an edge. A
    large input of the other sign before each test would match the threshold search better, but
    the plain-inverter latch can lose a large decision at the falling edge (failure note), which
    would stop the run.
    """
    values, bits, tests = [-PRESET_V], [False], []
    for level in DELAY_LEVELS:
        tests.append((len(values), len(values) + 1))
        values += [after_zero + level, after_one - level]
        bits += [True, False]
    return values, bits, tests


DECK_CLOCKS = len(delay_sequence(0, 0)[0]) + 1     # the delay run is the longest in the session


def comparator_deck(header, netlist):
    """Comparator and DAC driver for the decision and delay runs, which alter vdiff and vgrid.

    The clock holds every edge of the delay run. A decision run stops before its next edge, so it
    sees the same clock as a source with only its own edges.
    """
    edges = clock_edges(DECK_CLOCKS)
    return deck_head("* Giamix block parameters, comparator decisions and DAC delays", header, netlist) + \
        COMPARATOR_FIXTURE + "\n* CLOCK AND INPUTS\n" + clock_source("vclk", "clk_pin", edges, edges[-1] - 2e-9) + \
        input_source(decision_sequence([0.0], [0.0]), edges) + STEP_GRID_NOTE + \
        step_grid("grid", edges[1:4:2], GRID_START, GRID_SPAN, GRID_STEP) + SESSION_CONTROL


def lo_deck(header, netlist):
    """The clock buffer's four mixer drives into the mixer gates, lo rising and then falling."""
    lo_fall = LO_RISE_AT + 1 / (2 * LO_HZ)
    stop = lo_fall + 0.1e-6
    return deck_head("* Giamix block parameters, lo edges", header, netlist) + f"""
* CLOCK BUFFER AND MIXER
vlo lo_pin 0 pwl(0 0 {LO_RISE_AT:.6e} 0 {LO_RISE_AT + LO_EDGE:.6e} {{vdd}}
+ {lo_fall:.6e} {{vdd}} {lo_fall + LO_EDGE:.6e} 0)
xclocks vdd 0 pd 0 lo_pin clk lon lop lobn lobp clock_buffer
xmixer mixa mixb vcm vcm lon lop lobn lobp 0 vdd mixer
rmixa vcm mixa 50k
rmixb vcm mixb 50k
cw_clk clk 0 60f
cw_lon lon 0 30f
cw_lop lop 0 30f
cw_lobn lobn 0 30f
cw_lobp lobp 0 30f

* STEP GRID
* The dead time is a few hundred ps, so the edges are resolved to 20 ps.
{step_grid("grid", [LO_RISE_AT, lo_fall], 0, 6e-9, 20e-12)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop:.6e}
wrdata lo_edges.txt v(lo_pin) v(lon) v(lop) v(lobn) v(lobp)
.endc
.end
"""


# CHARACTERISATION

def header_temperature(header):
    with open(header) as handle:
        found = re.findall(r"^\.temp\s+(\S+)", handle.read(), re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{header}: {len(found)} .temp lines, one expected")
    return float(found[0])


def level_value(level):
    """A range target to six digits, so that 0.9 + 8 * 0.05 is 1.3."""
    return float(f"{level:.6g}")


AMPLIFIERS = {
    "tia": {"centre": VCM, "sign": 1, "output": "v(tia_vt)", "gain": "v(tia_vt) / v(tia_inn)",
            "table": ["v(tia_vt)", "v(tia_inn)"], "response": lambda ac: ac["v(tia_vt)"] / ac["v(tia_inn)"],
            "up": [VCM + 0.05 * k for k in range(8, 21)], "down": [VCM - 0.05 * k for k in range(8, 19)]},
    "int": {"centre": 0.0, "sign": -1, "output": "v(outp) - v(outn)", "gain": "(v(outp) - v(outn)) / v(diff)",
            "table": ["v(outp)", "v(outn)", "v(diff)"],
            "response": lambda ac: (ac["v(outp)"] - ac["v(outn)"]) / ac["v(diff)"],
            "up": [0.1 * k for k in range(6, 21)], "down": [-0.1 * k for k in range(6, 21)]},
}


def amplifier(work_dir, name, text, kind):
    """Offset, gain, unity-gain frequency and the two ends of an op-amp's output range.

    Each range steps its targets outward from the centre, with a servo point and a gain at each,
    until the gain falls below its floor. The output reached at that target ends the range.
    """
    spec = AMPLIFIERS[kind]
    centre, sign = spec["centre"], spec["sign"]
    folder = os.path.join(work_dir, name)
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(folder, "amp_ac.txt")
    if os.path.exists(table):
        os.remove(table)
    latest = {}

    def measure(drive):
        log = session.command(f"alter vdrive dc = {drive!r}", "ac lin 1 1 1",
                              f"let amp_slope = real({spec['gain']})", f"let amp_gain = mag({spec['gain']})",
                              "print amp_slope amp_gain", "setplot previous",
                              f"let amp_output = {spec['output']}", "print amp_output", "destroy all")
        latest.update(printed_values(log, ["amp_slope", "amp_gain", "amp_output"]))
        return latest["amp_output"], latest["amp_slope"]

    with Session(text, folder, name) as session:
        centre_drive, _ = servo_point(measure, centre, centre, centre, sign)
        centre_slope = latest["amp_slope"]
        session.command("ac dec 10 1 1g", f"wrdata amp_ac.txt {' '.join(spec['table'])}", "destroy all")
        ac = read_table(table, spec["table"])
        gain, unity = open_loop(ac["scale"], spec["response"](ac))
        floor = GAIN_FLOOR * gain

        ends = {}
        for side in ("up", "down"):
            levels, gains = [centre], [gain]
            drive, slope = centre_drive, centre_slope
            for level in map(level_value, spec[side]):
                guess = drive + (level - levels[-1]) / slope
                drive, reached = servo_point(measure, level, guess, centre, sign)
                levels.append(level)
                gains.append(latest["amp_gain"])
                if gains[-1] < floor:
                    break
                slope = latest["amp_slope"]
            else:
                raise ValueError(f"{name}: the {side} range never fell to its floor")
            ends[side] = range_end(levels, gains, reached, floor)
    return {"offset": centre_drive - centre, "gain": gain, "gbw": unity, "high": ends["up"], "low": ends["down"]}


def static_figures(work_dir, header, netlist, temperature):
    folder = os.path.join(work_dir, "static")
    os.makedirs(folder, exist_ok=True)
    log = run_deck(static_deck(header, netlist), folder, "static")
    first = printed_values(log, [f"{name}_first" for name in STATIC_FIGURES if name != "far_low"])
    second = printed_values(log, [f"{name}_second" for name in ("rf", "rtest", "switch", "far_low")])
    params = {
        "rf_ohm": (first["rf_first"] + second["rf_second"]) / 2,
        "rtest_ohm": (first["rtest_first"] + second["rtest_second"]) / 2,
        "test_switch_high_ohm": first["switch_first"],
        "test_switch_low_ohm": second["switch_second"],
        "test_far_switch_high_ohm": first["far_high_first"],
        "test_far_switch_low_ohm": second["far_low_second"],
    }
    params["test_switch_ohm"] = max(params["test_switch_high_ohm"], params["test_switch_low_ohm"])

    # The DAC2 resistors enter the model as conductances between each DAC end and each virtual
    # ground, so a resistor on the wrong side moves the loop rather than this step.
    coupling = printed_values(log, ["dac2_pp", "dac2_np", "dac2_pn", "dac2_nn"])
    for name, value in coupling.items():
        params[f"{name}_s"] = value
    params["rdac2_ohm"] = 2 / sum(coupling.values())
    for name in ("rin", "rmix", "rdac1", "r2"):
        positive, negative = first[f"{name}_p_first"], first[f"{name}_n_first"]
        if abs(positive / negative - 1) > 0.05:
            raise ValueError(f"{name} is {positive:.6g} ohm on the p side and {negative:.6g} ohm on the n side")
        params[f"{name}_ohm"] = (positive + negative) / 2

    # MIXER
    for state in ("high", "low"):
        mixer = read_table(os.path.join(folder, f"mixer_lo_{state}.txt"), ["v(mx_outp)", "v(mx_outn)"])
        params[f"mixer_ron_lo_{state}_ohm"] = max(float(np.max((mixer["scale"] - mixer[node]) / MIXER_CURRENT))
                                                   for node in ("v(mx_outp)", "v(mx_outn)"))
    params["mixer_ron_ohm"] = max(params["mixer_ron_lo_high_ohm"], params["mixer_ron_lo_low_ohm"])

    # CAPACITORS
    currents = read_table(os.path.join(folder, "capacitors.txt"),
                          ["i(vfb_vt)", "i(vn1_outn)", "i(vn1_outp)", "i(vn2_outn)", "i(vn2_outp)"])
    point = np.nonzero(np.abs(currents["scale"] / CAPACITOR_AT_HZ - 1) < 1e-6)[0]
    if len(point) != 1:
        raise ValueError(f"the capacitor run has no point at {CAPACITOR_AT_HZ:g} Hz")
    omega = 2 * math.pi * CAPACITOR_AT_HZ
    capacitance = {name: float(currents[name][point[0]].imag / omega) for name in currents if name != "scale"}
    if abs(capacitance["i(vn1_outn)"] / capacitance["i(vn1_outp)"] - 1) > 0.05 or \
            abs(capacitance["i(vn2_outn)"] / capacitance["i(vn2_outp)"] - 1) > 0.05:
        raise ValueError("the two sides of an integrator network have different capacitors")
    params["cf_f"] = capacitance["i(vfb_vt)"]
    params["c1_f"] = (capacitance["i(vn1_outn)"] + capacitance["i(vn1_outp)"]) / 2
    params["c2_f"] = (capacitance["i(vn2_outn)"] + capacitance["i(vn2_outp)"]) / 2

    # NOISE
    params.update(tia_noise(os.path.join(folder, "noise.raw"), params["rf_ohm"], params["cf_f"], temperature))
    return params


def tia_noise(path, rf, cf, temperature):
    """Input noise densities of the TIA and the thermal checks of the sample and of Rf.

    Between 10 kHz and 1 MHz the weights |Zf|^2 and |1 + Zf/Zs|^2 fall by nearly the same factor,
    and the op-amp's flicker noise then drives a two-point fit of white sources to a negative S_e.
    The sources are therefore taken apart by their own contributions in the .noise run: the
    feedback network gives the current noise, and all but the feedback network and the sample give
    the voltage noise.
    """
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "onoise_rsample"):
        if name not in vectors:
            raise ValueError(f"{path}: no vector {name}")
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    sample = vectors["onoise_rsample"] ** 2
    feedback_names = [name for name in vectors if name.startswith("onoise_r.xnz_feedback.")
                      and not name.endswith(("_thermal", "_1overf"))]
    if not feedback_names:
        raise ValueError(f"{path}: no noise from the feedback network")
    feedback = sum(vectors[name] ** 2 for name in feedback_names)

    # THERMAL CHECK
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    gain = float(np.abs(feedback_impedance(NOISE_AT_HZ, rf, cf)) ** 2)
    densities = [float(interpolate_density(frequency, density, NOISE_AT_HZ)[0])
                 for density in (total, sample, feedback)]
    figures = {
        "tia_noise_sample_share_pct": densities[1] / densities[0] * 100,
        "tia_noise_rf_share_pct": densities[2] / densities[0] * 100,
        "tia_noise_sample_thermal_ratio": densities[1] / (four_kt / SAMPLE_OHM * gain),
        "tia_noise_rf_thermal_ratio": densities[2] / (four_kt / rf * gain),
    }
    for name in ("tia_noise_sample_thermal_ratio", "tia_noise_rf_thermal_ratio"):
        if not 0.8 < figures[name] < 1.25:
            raise ValueError(f"{name} = {figures[name]:.3g}, the resistor does not make thermal noise")

    current, voltage, error = noise_split(frequency, feedback, total - sample - feedback, rf, cf, SAMPLE_OHM)
    figures["tia_noise_current_a_rthz"] = math.sqrt(current)
    figures["tia_noise_voltage_v_rthz"] = math.sqrt(voltage)
    figures["tia_noise_fit_error_pct"] = error
    return figures


def decide(session, folder, vdd, values, step):
    """Decisions (True for dout 1) for the inputs after a 1 (first half of values) and after a 0."""
    half = len(values) // 2
    sequence = decision_sequence(values[:half], values[half:])
    if len(sequence) > DECK_CLOCKS:
        raise ValueError(f"{len(sequence)} clocks asked of a deck with {DECK_CLOCKS}")
    edges = clock_edges(len(sequence))
    stop = edges[-1] + CLOCK_PERIOD - 2e-9
    name = f"decision_{step:02d}"
    path = os.path.join(folder, f"{name}.txt")
    if os.path.exists(path):
        os.remove(path)
    set_pwl(session, "vdiff", input_points(sequence, edges))
    set_pwl(session, "vgrid", grid_points(edges[1::2], GRID_START, GRID_SPAN, GRID_STEP))
    session.command(f"tran 1n {stop:.6e}", f"wrdata {name}.txt v(dout)", "destroy all")
    table = read_table(path, ["v(dout)"])
    bits = [bool(np.interp(edge + CLOCK_PERIOD - 3e-9, table["scale"], table["v(dout)"]) > vdd / 2)
            for edge in edges]
    if not all(bits[0::4]) or any(bits[2::4]):
        raise ValueError(f"{name}: a {PRESET_V:g} V input did not give 1 or -{PRESET_V:g} V did not give 0")
    return bits[1::4] + bits[3::4]


def comparator_figures(session, folder, vdd):
    """Thresholds after a 1 and after a 0, by bisection on decisions in transient runs."""
    steps = itertools.count()
    after_one, after_zero = bisect_thresholds(
        lambda values: decide(session, folder, vdd, values, next(steps)),
        [THRESHOLD_BRACKET, THRESHOLD_BRACKET], THRESHOLD_RESOLUTION, THRESHOLD_POINTS)
    return threshold_figures(after_one, after_zero), sum(after_one) / 2, sum(after_zero) / 2


def delay_figures(session, folder, vdd, after_one, after_zero):
    values, bits, tests = delay_sequence(after_one, after_zero)
    edges = clock_edges(len(values) + 1)
    stop = edges[-1] - 2e-9
    path = os.path.join(folder, "delays.txt")
    if os.path.exists(path):
        os.remove(path)
    set_pwl(session, "vdiff", input_points(values, edges))
    set_pwl(session, "vgrid", grid_points(edges[:len(values)], GRID_START, GRID_SPAN, GRID_STEP))
    session.command(f"tran 1n {stop:.6e}", "wrdata delays.txt v(clk_pin) v(dout) v(dac1p) v(dac1n)", "destroy all")
    table = read_table(path, ["v(clk_pin)", "v(dout)", "v(dac1p)", "v(dac1n)"])
    t = table["scale"]

    # SETTLED LEVELS
    high = float(np.interp(edges[-2] - 2e-9, t, table["v(dac1p)"]))
    low = float(np.interp(edges[-1] - 2e-9, t, table["v(dac1p)"]))
    if not VREFN < low < VCM < high < VREFP:
        raise ValueError(f"dac1p settles at {low:.4g} V and {high:.4g} V")
    middle = (high + low) / 2
    params = {"dac_ron_ohm": max((VREFP - high) * RDAC1_LOAD / (high - VCM),
                                 (low - VREFN) * RDAC1_LOAD / (VCM - low))}

    # EDGES
    for index in range(len(values)):
        bit = np.interp(edges[index + 1] - 2e-9, t, table["v(dout)"]) > vdd / 2
        if bit != bits[index]:
            raise ValueError(f"clock {index} with {values[index]:.4g} V decided {int(bit)}")
    delays = {}
    for index in range(1, len(values)):
        if bits[index] == bits[index - 1]:
            continue
        one = bits[index]
        pin = first_crossing(t, table["v(clk_pin)"], vdd / 2, True, edges[index] - 1e-9, edges[index] + 2e-9)
        stop = pin + CLOCK_PERIOD / 2
        delays[index] = (first_crossing(t, table["v(dac1p)"], middle, one, pin, stop) - pin,
                         first_crossing(t, table["v(dac1n)"], middle, not one, pin, stop) - pin)
    for (rise, fall), level in zip(tests, DELAY_LEVELS):
        params[f"dac_rise_delay_{level_name(level)}_s"] = delays[rise][0]
        params[f"dac_fall_delay_{level_name(level)}_s"] = delays[fall][0]
    rise, fall = tests[-1]
    params["dac_rise_delay_s"] = delays[rise][0]
    params["dac_fall_delay_s"] = delays[fall][0]
    params["dac_rise_delay_n_s"] = delays[fall][1]
    params["dac_fall_delay_n_s"] = delays[rise][1]
    return params


def lo_figures(work_dir, header, netlist, vdd):
    folder = os.path.join(work_dir, "lo")
    os.makedirs(folder, exist_ok=True)
    run_deck(lo_deck(header, netlist), folder, "lo")
    table = read_table(os.path.join(folder, "lo_edges.txt"), ["v(lo_pin)", "v(lon)", "v(lop)", "v(lobn)", "v(lobp)"])
    edges = [(LO_RISE_AT + LO_EDGE / 2, True), (LO_RISE_AT + 1 / (2 * LO_HZ) + LO_EDGE / 2, False)]
    timings = [lo_edge_timing(table["scale"], table["v(lo_pin)"], table["v(lon)"], table["v(lop)"],
                              table["v(lobn)"], table["v(lobp)"], vdd / 2, edge, rising, 100e-9)
               for edge, rising in edges]
    return {"lo_dead_time_s": sum(dead for dead, _ in timings) / 2,
            "lo_delay_s": sum(delay for _, delay in timings) / 2}


DRAWN = {"rf_ohm": design.RF, "rtest_ohm": design.RTEST, "cf_f": design.CF, "rin_ohm": design.RIN,
         "rmix_ohm": design.RMIX, "rdac1_ohm": design.RDAC1, "r2_ohm": 89.4e3, "rdac2_ohm": 210.9e3,
         "c1_f": 31.9e-12, "c2_f": 4.0e-12}


def check_physical(params):
    """Raise on a value that no working block could give."""
    problems = []
    for name, drawn in DRAWN.items():
        if not 0.7 < params[name] / drawn < 1.3:
            problems.append(f"{name} = {params[name]:.4g} against {drawn:.4g} drawn")
    for name in ("tia_gain", "int1_gain", "int2_gain"):
        if params[name] < 10:
            problems.append(f"{name} = {params[name]:.4g}, below 10")
    positive = [name for name in params if name.endswith(("_ohm", "_f", "_hz", "_s", "_swing_v", "_rthz"))
                and not name.startswith("dac2_")]
    problems += [f"{name} = {params[name]:.4g} is not positive" for name in positive if params[name] <= 0]
    if not params["tia_out_low_v"] < VCM < params["tia_out_high_v"]:
        problems.append(f"the TIA output range {params['tia_out_low_v']:.4g} to "
                        f"{params['tia_out_high_v']:.4g} V does not hold vcm")
    if problems:
        raise ValueError("; ".join(problems))


def characterise(header, netlist, work_dir, vdd):
    """Every block parameter at the corner of header, in SI units."""
    header, netlist, work_dir = (os.path.abspath(path) for path in (header, netlist, work_dir))
    os.makedirs(work_dir, exist_ok=True)
    temperature = header_temperature(header)
    params = {}

    # OP-AMPS
    tia = amplifier(work_dir, "tia", tia_deck(header, netlist), "tia")
    params.update({"tia_gain": tia["gain"], "tia_gbw_hz": tia["gbw"], "tia_offset_v": tia["offset"],
                   "tia_out_high_v": tia["high"], "tia_out_low_v": tia["low"]})
    for stage in (1, 2):
        result = amplifier(work_dir, f"int{stage}", integrator_deck(header, netlist, stage), "int")
        params.update({f"int{stage}_gain": result["gain"], f"int{stage}_gbw_hz": result["gbw"],
                       f"int{stage}_offset_v": result["offset"],
                       f"int{stage}_swing_v": min(result["high"], -result["low"])})

    # PASSIVE BLOCKS, SWITCHES AND NOISE
    params.update(static_figures(work_dir, header, netlist, temperature))
    params.update(lo_figures(work_dir, header, netlist, vdd))

    # COMPARATOR AND DAC
    folder = os.path.join(work_dir, "comparator")
    os.makedirs(folder, exist_ok=True)
    with Session(comparator_deck(header, netlist), folder, "comparator") as session:
        figures, after_one, after_zero = comparator_figures(session, folder, vdd)
        params.update(figures)
        params.update(delay_figures(session, folder, vdd, after_one, after_zero))

    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    check_physical(params)
    return params


def main(out_file):
    started = time.time()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work_dir, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    params = characterise(header, netlist, work_dir, vdd)
    for name in sorted(params):
        print(f"{name} = {params[name]:.9g}")
    write_params(out_file, params)
    print(f"blocks: {len(params)} parameters in {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m giamix.blocks OUT_FILE", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (OSError, ValueError, KeyError, SimulationError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
