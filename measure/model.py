# ------------------------------------------------------------------------------
# model.py    block figures, sense fit and model read timing
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

from measure import column

DIGITAL_LEVEL = 0.9             # V, half the 1.8 V rail
SETTLE_WINDOW = (1e-6, 2e-6)    # s, where idle currents are averaged
READ_WINDOW   = (8e-9, 28e-9)   # s, where read currents are averaged, WL rising at 5 ns
STEP_AT       = 5e-9            # s, start of the capacitance steps
STEP_BEFORE   = (2e-9, 4e-9)    # s, DC ahead of the step
STEP_WINDOW   = (4e-9, 35e-9)   # s, where the charge is taken
STEP_AFTER    = (30e-9, 35e-9)  # s, DC once the line has settled


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def waves(path, stop):
    """wrdata of a run that must reach stop (s)."""
    found = column.waves(path)
    if found["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the run ends at {found['time'][-1] * 1e9:.1f} ns, short of {stop * 1e9:.1f} ns")
    return found


def average(time, values, start, stop):
    """Time average of values between start and stop."""
    return integral(time, values, start, stop) / (stop - start)


def integral(time, values, start, stop):
    """Trapezoidal integral of values between start and stop, the ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"no waveform over {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)))


def crossing(time, values, level, rising, after):
    """The first crossing of level after a time, in one direction."""
    edges = column.crossings(time, values, level, rising)
    edges = edges[edges > after]
    if not len(edges):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                         f"after {after * 1e9:.2f} ns")
    return float(edges[0])


# ------------------------------------------------------------------------------
# Currents and capacitances
# ------------------------------------------------------------------------------

def supplied(found, sources, window):
    """Average current (A) that a set of sources delivers into the circuit over a window."""
    time = found["time"]
    return -sum(average(time, column.vector(found, f"i({name})"), *window) for name in sources)


def weakest(found, sources, window):
    """The least of the average currents (A) that several sources deliver, each alone."""
    if not sources:
        raise ValueError("no source to compare")
    return min(supplied(found, [name], window) for name in sources)


def capacitance(time, current, voltage, step_at=STEP_AT, before=STEP_BEFORE, window=STEP_WINDOW, after=STEP_AFTER):
    """Charge that a stepped source moves, less its DC before and after the step, over the step it makes (F)."""
    start, stop = window
    if not (start <= before[1] <= step_at and step_at < after[0] and after[1] <= stop):
        raise ValueError("the step windows overlap")
    level_before = average(time, voltage, *before)
    level_after = average(time, voltage, *after)
    moved = level_after - level_before
    if abs(moved) < 1e-3:
        raise ValueError(f"the line moved by only {moved * 1e3:.2f} mV")
    dc_before = average(time, current, *before)
    dc_after = average(time, current, *after)
    charge = integral(time, current, start, stop) - dc_before * (step_at - start) - dc_after * (stop - step_at)
    # A source's current is positive into its plus terminal, so the charge that
    # it gives the line is the negative of the integral.
    return -charge / moved


# ------------------------------------------------------------------------------
# Sense delay
# ------------------------------------------------------------------------------

def sense_points(found, amplifiers, vdd, sae_at):
    """Split (mV) at SAE and delay (ns) from SAE to Q at VDD/2 of each amplifier, with the way Q goes."""
    time, points = found["time"], []
    for index in range(amplifiers):
        split = (column.value_at(time, column.vector(found, f"bl{index}"), sae_at)
                 - column.value_at(time, column.vector(found, f"blb{index}"), sae_at))
        rising = split > 0
        q = column.vector(found, f"q{index}")
        if (column.value_at(time, q, sae_at) > vdd / 2) == rising:
            raise ValueError(f"amplifier {index} already held its answer at SAE, so its delay is unproven")
        at = crossing(time, q, vdd / 2, rising, sae_at)
        points.append((abs(split) * 1e3, (at - sae_at) * 1e9, rising))
    return points


def worst_by_pair(points):
    """Pairs amplifier 2k (Q rising) with 2k+1 (Q falling) at the same split: mean split and the worse delay."""
    if len(points) % 2 or not points:
        raise ValueError("the amplifiers must come in pairs")
    pairs = []
    for rise, fall in zip(points[0::2], points[1::2]):
        if not rise[2] or fall[2]:
            raise ValueError("each pair must read a 1 and then a 0")
        pairs.append(((rise[0] + fall[0]) / 2, max(rise[1], fall[1])))
    return pairs


def fit_sense(pairs, swing_mv):
    """Least-squares fit of delay = t0 + tau ln(swing / split): t0 (ns), tau (ns) and the worst residual (ns)."""
    if len(pairs) < 3:
        raise ValueError("the fit needs at least three splits")
    splits = np.array([split for split, _ in pairs])
    delays = np.array([delay for _, delay in pairs])
    if np.any(splits <= 0) or np.any(splits > swing_mv):
        raise ValueError("every split must lie between 0 and the swing")
    x = np.log(swing_mv / splits)
    if np.ptp(x) == 0:
        raise ValueError("the fit needs different splits")
    tau, t0 = np.polyfit(x, delays, 1)
    residual = float(np.max(np.abs(t0 + tau * x - delays)))
    return float(t0), float(tau), residual


def least_resolved(pairs, window_ns):
    """The least split (mV) whose worse delay lies inside the window (ns)."""
    resolved = [split for split, delay in pairs if 0 < delay < window_ns]
    if not resolved:
        raise ValueError(f"no split resolved within {window_ns:.1f} ns")
    return min(resolved)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CAPTURE = re.compile(r"^capture\s+(\S+)\s+address\s+(\d+)\s+expect\s+([0-9A-Fa-f]{4})\s*$")
CHANGE = re.compile(r"^q\s+(\S+)\s+([0-9A-Fa-fXxZz]{4})\s*$")
SPLIT = re.compile(r"^split\s+(\S+)\s+(\S+)\s*$")


def figures(text, names):
    """Values of 'name = number' lines for the names asked, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} is given twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"can't read '{line.strip()}'") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return found


def model_reads(text):
    """Read access (ns) of the model run for reading a 1 and a 0, the worst of each over every read.

    Only bits whose Q held the complement at the capture are timed. A read
    that leaves Q unknown or wrong is an error."""
    captures, changes = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("capture"):
            match = CAPTURE.match(line)
            if not match:
                raise ValueError(f"can't read '{line}'")
            captures.append((float(match.group(1)), int(match.group(2)), int(match.group(3), 16)))
        elif line.startswith("q "):
            match = CHANGE.match(line)
            if not match:
                raise ValueError(f"can't read '{line}'")
            changes.append((float(match.group(1)), match.group(2).lower()))
    if not captures:
        raise ValueError("the model run read nothing")

    worst = {1: None, 0: None}
    ends = [at for at, _, _ in captures[1:]] + [math.inf]
    for (capture, address, word), end in zip(captures, ends):
        before = [value for at, value in changes if at <= capture]
        during = [(at, value) for at, value in changes if capture < at < end]
        if not during:
            raise ValueError(f"Q never changed in the read of address {address} at {capture:.1f} ns")
        final = during[-1][1]
        if "x" in final or "z" in final or int(final, 16) != word:
            raise ValueError(f"the read of address {address} at {capture:.1f} ns gave {final.upper()}, "
                             f"expected {word:04X}")
        start = before[-1] if before else "xxxx"
        for bit in range(16):
            expected = (word >> bit) & 1
            held = bit_of(start, bit)
            if held != 1 - expected:
                continue
            settled = None
            for at, value in during:
                if bit_of(value, bit) != expected:
                    settled = None
                elif settled is None:
                    settled = at
            access = settled - capture
            worst[expected] = access if worst[expected] is None else max(worst[expected], access)
    if worst[1] is None or worst[0] is None:
        raise ValueError("no read switched Q both ways, so the access time is unproven")
    return worst[1], worst[0]


def model_split(text):
    """The least bitline split (mV) of the model's reads."""
    splits = []
    for line in text.splitlines():
        if line.startswith("split"):
            match = SPLIT.match(line.strip())
            if not match:
                raise ValueError(f"can't read '{line.strip()}'")
            splits.append(float(match.group(2)))
    if not splits or not all(math.isfinite(split) for split in splits):
        raise ValueError("the model run gave no split")
    return min(splits)


def bit_of(word, bit):
    """One bit of a hex word as 0, 1 or None for x and z."""
    digit = word[3 - bit // 4]
    if digit in "xXzZ":
        return None
    return (int(digit, 16) >> (bit % 4)) & 1


def error_pct(model, reference):
    """Absolute error of the model against the reference, in percent of the reference."""
    if not reference > 0:
        raise ValueError(f"the reference {reference} is not positive")
    return abs(model - reference) / reference * 100


# ------------------------------------------------------------------------------
# Sequencer harness
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix, such as 0.35n or 20p."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def model_card(text, kind):
    """The parameters of the one .model card of a kind (continuation lines joined)."""
    cards = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[2].lower() == kind:
            cards.append(dict(re.findall(r"(\w+)\s*=\s*([^\s\[\]]+)", line)))
    if len(cards) != 1:
        raise ValueError(f"expected one {kind} card, found {len(cards)}")
    return cards[0]


def harness_delays(text):
    """Delays of the sequencer harness (s) between a clock edge at half the rail and its 1.8 V lines' bridges."""
    def value(card, name):
        if name not in card:
            raise ValueError(f"the harness card has no {name}")
        return spice_number(card[name])

    input_bridge = model_card(text, "adc_bridge")
    logic = model_card(text, "d_cosim")
    inverter = model_card(text, "d_inverter")
    output_bridge = model_card(text, "dac_bridge")
    return {
        "input":  value(input_bridge, "rise_delay"),
        "logic":  value(logic, "delay"),
        "not":    max(value(inverter, "rise_delay"), value(inverter, "fall_delay")),
        "edge":   max(value(output_bridge, "t_rise"), value(output_bridge, "t_fall")),
    }
