# Checks of the calibration sequence

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

PRESET_CYCLES = 128
TRIAL_CYCLES = 32
TRIALS = 5
DONE_COUNT = PRESET_CYCLES + TRIALS * TRIAL_CYCLES
AZ_END = 8
INJ_START = 9
INJ_END = 30
STROBE_START = 11
STROBE_END = 13
DECIDE = 13
RESET_CODE = 16
LAST_CODE = 31

PHASES = ("preset", "az", "inj", "strobe", "cal_done")
CODE_BITS = ("c4", "c3", "c2", "c1", "c0")
OUTPUTS = PHASES + CODE_BITS
RESET_STATE = {"preset": 1, "az": 1, "inj": 0, "strobe": 0, "cal_done": 0, "code": RESET_CODE}

# A counter that is not stopped wraps at 512 and starts a new search 352 cycles after cal_done, so
# every run must watch at least that long for the gated clock to be shown.
WRAP_WATCH = 512 - DONE_COUNT + PRESET_CYCLES + 8
SAMPLE_DELAY = 0.25e-6
DECISION_LEAD = 0.1e-6

# Settle mode control of the model: armed above this level after cal_done, cleared below the other
SETTLE_ARMED = 0.5
SETTLE_CLEARED = 0.01


class CheckError(Exception):
    """A check that cannot be evaluated on the run given."""


@dataclass
class Waves:
    """Bridged logic outputs and the model's signals of one run."""

    time: np.ndarray
    signals: dict[str, np.ndarray]
    dvdd: float

    def signal(self, name: str) -> np.ndarray:
        if name not in self.signals:
            raise CheckError(f"the run has no waveform '{name}'")
        return self.signals[name]

    def value(self, name: str, at: float) -> float:
        if not self.time[0] <= at <= self.time[-1]:
            raise CheckError(f"{name} is sampled at {at * 1e6:.3f} us, outside the run")
        return float(np.interp(at, self.time, self.signal(name)))

    def level(self, name: str, at: float) -> int | None:
        """Logic level of a signal at one instant, None between 0.3 and 0.7 of dvdd."""
        ratio = self.value(name, at) / self.dvdd
        if ratio < 0.3:
            return 0
        if ratio > 0.7:
            return 1
        return None

    def state(self, at: float) -> dict[str, int | None]:
        state = {name: self.level(name, at) for name in PHASES}
        bits = [self.level(name, at) for name in CODE_BITS]
        state["code"] = None if None in bits else int("".join(map(str, bits)), 2)
        return state


def crossings(time: np.ndarray, values: np.ndarray, level: float,
              rising: bool = True) -> np.ndarray:
    """Times at which a waveform crosses a level in one direction, interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def expected(count: int) -> dict[str, int]:
    """Phase outputs while the counter holds count, from the release of reset on."""
    if count < PRESET_CYCLES:
        return {"preset": 1, "az": 1, "inj": 0, "strobe": 0, "cal_done": 0}
    if count < DONE_COUNT:
        cycle = (count - PRESET_CYCLES) % TRIAL_CYCLES
        return {"preset": 0, "az": int(cycle < AZ_END),
                "inj": int(INJ_START <= cycle < INJ_END),
                "strobe": int(STROBE_START <= cycle < STROBE_END), "cal_done": 0}
    return {"preset": 0, "az": 0, "inj": 0, "strobe": 0, "cal_done": 1}


@dataclass
class Calibration:
    """States of one calibration, one a count, from a release of reset to the end of a window."""

    release: float
    edges: np.ndarray
    states: list[dict[str, int | None]]
    cmp_at_decisions: dict[int, int | None]


def calibration(waves: Waves, release: float, until: float) -> Calibration:
    """Sample every count from a release of reset up to a time."""
    clock = crossings(waves.time, waves.signal("clk"), 0.5 * waves.dvdd)
    edges = clock[(clock > release) & (clock < until - SAMPLE_DELAY)]
    if edges.size < 2:
        raise CheckError(f"fewer than two clock edges after the release at {release * 1e6:.3f} us")
    if edges[0] - release < SAMPLE_DELAY + 0.05e-6:
        raise CheckError(f"reset is released {(edges[0] - release) * 1e9:.0f} ns before a clock "
                         "edge, too close to sample the state before it")

    # Count 0 lasts from the release to the first edge, count n from edge n on
    states = [waves.state(edges[0] - SAMPLE_DELAY)]
    states += [waves.state(edge + SAMPLE_DELAY) for edge in edges]

    # The logic reads cmp at the edge that ends cycle DECIDE of every trial
    decisions = {}
    for trial in range(TRIALS):
        count = PRESET_CYCLES + trial * TRIAL_CYCLES + DECIDE + 1
        if count <= edges.size:
            decisions[trial] = waves.level("cmp", edges[count - 1] - DECISION_LEAD)
    return Calibration(release, edges, states, decisions)


def check_sequence(run: Calibration, last: int | None = None) -> list[str]:
    """Compare the phase outputs of every count with the sequence of the search."""
    problems = []
    last = len(run.states) - 1 if last is None else min(last, len(run.states) - 1)
    for count in range(last + 1):
        want = expected(count)
        got = run.states[count]
        wrong = [f"{name} {got[name]} (expected {want[name]})" for name in PHASES
                 if got[name] != want[name]]
        if wrong:
            problems.append(f"count {count}: " + ", ".join(wrong))
    return problems


def check_overlap(waves: Waves, start: float, end: float) -> list[str]:
    """Find any instant with autozero and strobe both high."""
    window = (waves.time >= start) & (waves.time <= end)
    half = 0.5 * waves.dvdd
    both = window & (waves.signal("az") > half) & (waves.signal("strobe") > half)
    if not np.any(both):
        return []
    first = waves.time[np.flatnonzero(both)[0]]
    return [f"autozero and strobe both high at {first * 1e6:.3f} us"]


def check_decisions(run: Calibration) -> list[str]:
    """Check that each trial sets its bit and keeps it exactly when cmp was high."""
    problems = []
    for trial in range(TRIALS):
        bit = 1 << (TRIALS - 1 - trial)
        start = PRESET_CYCLES + trial * TRIAL_CYCLES
        if start + TRIAL_CYCLES > len(run.states):
            problems.append(f"trial {trial} did not finish in the window")
            continue
        codes = [run.states[count]["code"] for count in range(start - 1, start + TRIAL_CYCLES)]
        if None in codes:
            problems.append(f"trial {trial}: a code bit is between logic levels")
            continue
        before, trial_code, decided = codes[0], codes[1], codes[DECIDE + 2]

        # Set the trial bit over the decided bits
        if trial_code != before | bit or trial_code & (bit - 1):
            problems.append(f"trial {trial}: code {trial_code} after {before}, "
                            f"expected {before | bit}")
        if any(code != trial_code for code in codes[1:DECIDE + 2]):
            problems.append(f"trial {trial}: code moved before the decision")
        if any(code != decided for code in codes[DECIDE + 2:]):
            problems.append(f"trial {trial}: code moved after the decision")

        # Keep the bit when the comparator read high
        comparator = run.cmp_at_decisions.get(trial)
        if comparator is None:
            raise CheckError(f"trial {trial}: cmp is between logic levels at the decision edge")
        want = trial_code if comparator else trial_code & ~bit
        if decided != want:
            problems.append(f"trial {trial}: cmp {comparator} gave code {decided}, expected {want}")
    return problems


def done_time(waves: Waves, after: float) -> float | None:
    rises = crossings(waves.time, waves.signal("cal_done"), 0.5 * waves.dvdd)
    rises = rises[rises > after]
    return float(rises[0]) if rises.size else None


def check_done(waves: Waves, run: Calibration, end: float) -> list[str]:
    """Check cal_done at the end of the search, the code held and no output edge after it."""
    problems = []
    done_at = done_time(waves, run.release)
    if done_at is None:
        return ["cal_done never rose"]
    if len(run.edges) < DONE_COUNT:
        return [f"only {len(run.edges)} clock edges after the release"]
    expected_at = run.edges[DONE_COUNT - 1]
    if not 0 <= done_at - expected_at < SAMPLE_DELAY:
        problems.append(f"cal_done rose at {done_at * 1e6:.3f} us, expected just after "
                        f"{expected_at * 1e6:.3f} us")
    final = run.states[DONE_COUNT - 1]["code"]
    if run.states[DONE_COUNT]["code"] != final:
        problems.append(f"code {run.states[DONE_COUNT]['code']} at cal_done, {final} before it")
    if end - done_at < WRAP_WATCH * 1e-6:
        raise CheckError(f"the run ends {(end - done_at) * 1e6:.0f} us after cal_done, "
                         f"less than {WRAP_WATCH} cycles")

    # Watch every output from just after cal_done to the end
    window = (waves.time > done_at + SAMPLE_DELAY) & (waves.time <= end)
    half = 0.5 * waves.dvdd
    for name in OUTPUTS:
        high = waves.signal(name)[window] > half
        if high.any() and not high.all():
            first = waves.time[window][np.flatnonzero(high != high[0])[0]]
            problems.append(f"{name} changed at {first * 1e6:.3f} us after cal_done")
    return problems


def final_code(waves: Waves, end: float) -> int | None:
    return waves.state(end)["code"]


def check_reset_state(waves: Waves, instants: list[float]) -> list[str]:
    """Check the outputs held by reset at the instants given."""
    problems = []
    for at in instants:
        state = waves.state(at)
        wrong = [f"{name} {state[name]}" for name, value in RESET_STATE.items()
                 if state[name] != value]
        if wrong:
            problems.append(f"in reset at {at * 1e6:.3f} us: " + ", ".join(wrong))
    return problems


def check_settle(time: np.ndarray, control: np.ndarray, done_at: float, pulse_at: float,
                 restart_done: float | None) -> list[str]:
    """Check that cal_done arms the settle mode and that reset clears it until the next cal_done."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if time.shape != control.shape or not np.all(np.isfinite(control)):
        raise CheckError("the settle control is missing points or holds non-finite ones")
    armed = (time > done_at + SAMPLE_DELAY) & (time < pulse_at)
    if not armed.any():
        raise CheckError("no point of the settle control between cal_done and the reset pulse")
    problems = []
    if control[armed].min() < SETTLE_ARMED:
        problems.append(f"the settle control fell to {control[armed].min():.3f} V before the reset pulse")
    if restart_done is None:
        return problems + ["cal_done did not rise again after the pulse"]

    # From a microsecond into the pulse until the next cal_done
    cleared = (time > pulse_at + 1e-6) & (time < restart_done)
    if not cleared.any():
        raise CheckError("no point of the settle control between the pulse and the next cal_done")
    worst = float(np.abs(control[cleared]).max())
    if worst > SETTLE_CLEARED:
        at = time[cleared][int(np.argmax(np.abs(control[cleared])))]
        problems.append(f"the settle control read {worst:.3f} V at {at * 1e6:.3f} us, in the new calibration")
    rearmed = time > restart_done + SAMPLE_DELAY
    if rearmed.any() and control[rearmed].max() < SETTLE_ARMED:
        problems.append("the second cal_done did not arm the settle mode")
    return problems


def best_code(steps: dict[int, float], threshold: float) -> int:
    """Code whose injected output step is nearest the threshold."""
    if sorted(steps) != list(range(LAST_CODE + 1)):
        raise CheckError("the fixed-code steps do not cover every code")
    if not all(np.isfinite(list(steps.values()))):
        raise CheckError("a fixed-code step is not finite")
    return min(steps, key=lambda code: (abs(steps[code] - threshold), code))
