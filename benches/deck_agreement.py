"""Ring against the whole core (review R23)"""

import sys
import time

import core_search
import loop
import ring
import searches
import spice

# Both the whole core and the loaded deck find no operating point (the NaN in bias_beta's VBIC
# self-heating, doc/failures.md), so every run starts from zero with the supplies ramped, as the
# loop does, and the ring is timed in windows after the bias has settled.
STOP = 100e-9
WINDOWS = ((80e-9, 90e-9), (90e-9, 100e-9))   # the core's bias settles within about 60 ns
SETTLED_PCT = 0.05                             # the two windows of one run may differ by this much
WITHOUT = ("xpfd", "xpump")
PROBES = ("v(xcore.n3p)", "v(xcore.n3n)")
SEARCH_PROBES = ("v(clk_out_p)", "v(clk_out_n)")
RUNS = 4                                       # ngspice runs at once
POLL = 5.0

# band-step case
LAST_STEP = core_search.SEARCH_START + core_search.BAND_BITS * core_search.BAND_TRIAL
STEP_SETTLE = 6e-9
STEP_WINDOWS = ((LAST_STEP + STEP_SETTLE, LAST_STEP + STEP_SETTLE + 10e-9),
                (LAST_STEP + STEP_SETTLE + 10e-9, LAST_STEP + STEP_SETTLE + 20e-9))
HELD_STOP = STEP_WINDOWS[-1][1]
STEP_EDGE = 10e-12
STEP_LIMIT_PCT = 0.1
TRIAL_LIMIT_PCT = 0.2


# Measurements

def without_instances(netlist, names):
    """The netlist with the named instance lines and their continuation lines removed."""
    lines, dropping, found = [], False, set()
    for line in netlist.splitlines():
        if line.startswith("+") and dropping:
            continue
        first = line.split()[0].lower() if line.split() else ""
        dropping = first in names
        if dropping:
            found.add(first)
            continue
        lines.append(line)
    missing = sorted(set(names) - found)
    if missing:
        raise ValueError(f"no instance {', '.join(missing)} in the netlist")
    return "\n".join(lines) + "\n"


def settled_frequency(time_s, signal, windows, tolerance_pct):
    """Mean frequency in Hz in each window; fails where two windows differ by more than tolerance_pct."""
    freqs = []
    for start, stop in windows:
        keep = (time_s >= start) & (time_s <= stop)
        freqs.append(ring.frequency(time_s[keep], signal[keep]))
    spread = 100.0 * (max(freqs) / min(freqs) - 1.0)
    if spread > tolerance_pct:
        raise ValueError(f"the ring is not settled: its windows differ by {spread:.3f} %, over {tolerance_pct} %")
    return freqs


def approximation_codes(band):
    """The band codes a successive approximation tries on its way to band, highest bit first."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < searches.BANDS:
        raise ValueError(f"band {band!r} is not a code from 0 to {searches.BANDS - 1}")
    codes, kept = [], 0
    for bit in reversed(range(core_search.BAND_BITS)):
        trial = kept | (1 << bit)
        codes.append(trial)
        if band & (1 << bit):
            kept = trial
    return codes


def band_schedule(band):
    """(time, code) pairs: each approximation code for one band trial from SEARCH_START, then band.

    The first code also holds from the start, as the search deck's registers do.
    """
    codes = approximation_codes(band)
    schedule = [(0.0, codes[0])]
    schedule += [(core_search.SEARCH_START + k * core_search.BAND_TRIAL, code) for k, code in enumerate(codes)
                 if k > 0]
    schedule.append((LAST_STEP, band))
    return schedule


def register_sources(schedule, vddl, edge=STEP_EDGE):
    """PWL sources on the band registers that step through the schedule."""
    lines = []
    for bit in reversed(range(core_search.BAND_BITS)):
        level = [vddl * ((code >> bit) & 1) for _, code in schedule]
        points = [(0.0, level[0])]
        for (at, _), before, after in zip(schedule[1:], level, level[1:]):
            if after != before:
                points += [(at, before), (at + edge, after)]
        lines.append(f"vband{bit}_reg band{bit}_reg 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")")
    return lines


def with_register_sources(text, static, stepped):
    """The deck with each static band register source replaced by its stepped one."""
    if len(static) != len(stepped):
        raise ValueError(f"{len(stepped)} stepped sources for {len(static)} static ones")
    for old, new in zip(static, stepped):
        if text.count(old + "\n") != 1:
            raise ValueError(f"the deck does not hold the line {old!r} once")
        text = text.replace(old + "\n", new + "\n")
    return text


def complete_lines(text):
    """The text up to its last newline, so that a line still being written is left out."""
    return text[:text.rfind("\n") + 1]


def tried_codes(text):
    """The band codes of the search's trials printed so far, in order."""
    return [int(float(code)) for kind, _index, code, _value in core_search.TRIAL_LINE.findall(complete_lines(text))
            if kind == "band"]


def chosen_band(text):
    """The band the search has chosen, or None before it prints one."""
    for kind, value in core_search.RESULT_LINE.findall(complete_lines(text)):
        if kind == "band":
            return int(float(value))
    return None


def trial_errors(trials, held):
    """Each band trial against the core held in that band: (code, trial Hz, held Hz, %), and the worst |%|."""
    if not trials:
        raise ValueError("no band trials")
    rows = []
    for code, f_trial in trials:
        code = int(code)
        if code not in held:
            raise ValueError(f"band {code} was tried, but no held run gives its rate")
        if not (f_trial > 0 and held[code] > 0):
            raise ValueError(f"band {code}: a rate is not positive")
        rows.append((code, f_trial, held[code], 100.0 * (f_trial / held[code] - 1.0)))
    return rows, max(abs(row[3]) for row in rows)


# Decks

def codes_for(band):
    return dict(loop.PRESETS[spice.corner()["name"]], band=band, preset=searches.MIDPOINT, vctrl=searches.V_MID)


def search_run():
    return dict(target=loop.N / loop.T_REF, start_target=loop.N / loop.T_REF)


def control(probes, body):
    return "\n".join([".control", "save " + " ".join(probes), *body, ".endc", ".end"]) + "\n"


def timed(stop, probes):
    return control(probes, [f"tran {loop.FIRST_STEP:.1e} {stop:.6e} 0 {loop.T_MAX:.4e} uic",
                            "wrdata ring.txt " + " ".join(probes)])


def head(band, folder):
    """The loop deck up to its control section: band registers and vctrl forced, pump held."""
    return loop.deck(STOP, codes_for(band), folder, search=search_run()).split(".control", 1)[0]


def held_deck(band, folder):
    return head(band, folder) + timed(HELD_STOP, PROBES)


def loaded_deck(band, folder):
    """The core without its PFD and pump, which leaves the ring with every block that loads it."""
    text = head(band, folder)
    core_file = spice.ROOT / "spice" / "nipsy_core.spice"
    loaded_file = folder / "core_without_pfd_pump.spice"
    loaded_file.parent.mkdir(parents=True, exist_ok=True)
    loaded_file.write_text("* the core without its PFD and pump, written by benches/deck_agreement.py\n"
                           + without_instances(core_file.read_text(), WITHOUT))
    include = f".include {core_file}"
    if include not in text:
        raise ValueError("the loop deck does not include the core's netlist")
    return text.replace(include, f".include {loaded_file}") + timed(STOP, PROBES)


def stepped_deck(band, folder):
    schedule = band_schedule(band)
    c = spice.corner()
    static = loop.search_sources(c, codes_for(schedule[0][1]))[:core_search.BAND_BITS]
    text = with_register_sources(head(schedule[0][1], folder), static, register_sources(schedule, c["vddl"]))
    return text + timed(HELD_STOP, PROBES)


def search_deck(folder):
    """The loop's warm-up with its searches, stopped just after them."""
    c, search = spice.corner(), search_run()
    lines = core_search.control_lines(search["target"], search["start_target"], searches.V_MID, c["vddl"])
    body = [f"stop when time > {core_search.SEARCH_START:.6e}",
            f"tran {loop.FIRST_STEP:.1e} {core_search.end_time() + 0.5e-9:.6e} 0 {loop.T_MAX:.4e} uic",
            *lines, "delete all", "resume"]
    return head(searches.BANDS // 2, folder) + control(SEARCH_PROBES, body)


# Runs

class Runs:
    """ngspice runs in the background, no more than a limit at once, started in the order queued."""

    def __init__(self, folder, limit=RUNS):
        self.folder, self.limit = folder, limit
        self.waiting, self.running, self.ended = [], {}, {}

    def queue(self, label, text, first=False):
        self.waiting.insert(0 if first else len(self.waiting), (label, text))

    def known(self, label):
        return label in self.ended or label in self.running or any(label == w[0] for w in self.waiting)

    def text(self, label):
        if label in self.running:
            return self.running[label][0].text()
        return self.ended.get(label, (None, ""))[1]

    def poll(self):
        """Collect the runs that have ended and start queued ones; an ngspice error fails here."""
        for label, (run, begun) in list(self.running.items()):
            if run.proc.poll() is None:
                continue
            del self.running[label]
            self.ended[label] = (time.time() - begun, run.finish())
            print(f"deck_agreement: {label} ended after {self.ended[label][0]:.0f} s", flush=True)
        while self.waiting and len(self.running) < self.limit:
            label, text = self.waiting.pop(0)
            self.running[label] = (spice.Background(text, self.folder / label, "ring"), time.time())
            print(f"deck_agreement: {label} started", flush=True)

    def busy(self):
        return bool(self.waiting or self.running)

    def stop(self):
        for run, _ in self.running.values():
            run.stop()
        self.running, self.waiting = {}, []


def held_label(band):
    return f"held_b{band:02d}"


def rates(folder, label, pairs):
    """Rates in Hz in each window of each pair, every pair settled on its own, and the run's time points."""
    data = spice.read_wrdata(folder / label / "ring.txt")
    t, v = data[:, 0], data[:, 1::2]
    return [f for pair in pairs for f in settled_frequency(t, v[:, 0] - v[:, 1], pair, SETTLED_PCT)], t.size


def run_all(folder):
    """The search, every held band it tries, the stepped run and the loaded deck; returns the search's printout."""
    runs = Runs(folder)
    runs.queue("search", search_deck(folder / "search"))
    runs.queue(held_label(approximation_codes(0)[0]), held_deck(approximation_codes(0)[0], folder))
    band = None
    try:
        while True:
            runs.poll()
            text = runs.text("search")

            # hold every band as soon as the search has tried it
            for code in tried_codes(text):
                if not runs.known(held_label(code)):
                    runs.queue(held_label(code), held_deck(code, folder))

            # step to the chosen band and load the ring in it, ahead of the held bands still waiting
            found = chosen_band(text)
            if band is None and found is not None:
                band = found
                print(f"deck_agreement: the search chose band {band}", flush=True)
                runs.queue("loaded", loaded_deck(band, folder / "loaded"), first=True)
                runs.queue("stepped", stepped_deck(band, folder), first=True)
            if "search" in runs.ended and band is None:
                raise core_search.SearchError("the search ended without choosing a band")
            if not runs.busy():
                break
            time.sleep(POLL)
    finally:
        runs.stop()
    return runs.ended


def main():
    c = spice.corner()
    folder = spice.workdir("deck_agreement")
    search = search_run()
    print(f"deck_agreement: corner {c['name']}, band search for {search['target'] / 1e9:.4f} GHz at "
          f"{searches.V_MID:.4f} V, every run from zero, no more than {RUNS} at once", flush=True)
    begun = time.time()
    passed = report(folder, run_all(folder))
    print(f"deck_agreement: {time.time() - begun:.0f} s wall", flush=True)
    return 0 if passed else 1


def report(folder, ended):
    """Every run's rates and both cases' figures from the ended runs; True where both cases pass."""
    search = search_run()

    # the search's trials, made again by the tested searches
    found = core_search.choices(ended["search"][1], search["target"], search["start_target"], searches.V_MID)
    band = found["band"]
    if found["vctrl"] is None:
        print(f"deck_agreement: no band reaches {search['target'] / 1e9:.4f} GHz; the cases run in band {band}, "
              "where the search stopped", flush=True)

    # every run's rate
    held = {}
    for label, (seconds, _) in sorted(ended.items()):
        if label == "search":
            continue
        pairs = {"loaded": [WINDOWS], "stepped": [STEP_WINDOWS]}.get(label, [WINDOWS, STEP_WINDOWS])
        windows = [window for pair in pairs for window in pair]
        freqs, steps = rates(folder, label, pairs)
        print(f"deck_agreement: {label}: " + ", ".join(
            f"{f / 1e9:.5f} GHz from {a * 1e9:.0f} to {b * 1e9:.0f} ns" for f, (a, b) in zip(freqs, windows))
            + f", {steps} steps in {seconds:.0f} s", flush=True)
        if label.startswith("held"):
            held[int(label[-2:])] = freqs
    loaded = rates(folder, "loaded", [WINDOWS])[0][-1]
    stepped = rates(folder, "stepped", [STEP_WINDOWS])[0][-1]

    # the ring with its loads against the core
    print(f"deck_agreement: band {band}: the core without its PFD and pump {loaded / 1e9:.5f} GHz, "
          f"the core {held[band][1] / 1e9:.5f} GHz, from 90 to 100 ns", flush=True)
    print(f"loaded_deck_excess_pct = {100.0 * (loaded / held[band][1] - 1.0):.4f}")

    # search trials against the core held in each band
    rows, worst = trial_errors(found["trials"], {code: freqs[1] for code, freqs in held.items()})
    for index, (code, f_trial, f_held, error) in enumerate(rows):
        print(f"deck_agreement: band trial {index}, band {code:2d}: {f_trial / 1e9:.5f} GHz, held "
              f"{f_held / 1e9:.5f} GHz, {error:+.3f} %", flush=True)
    print(f"search_trial_error_max_pct = {worst:.3f}")
    trials_pass = worst <= TRIAL_LIMIT_PCT
    print(f"deck_agreement: search trials {'PASS' if trials_pass else 'FAIL'} "
          f"(within {TRIAL_LIMIT_PCT} % of the held core)", flush=True)

    # band codes stepped as the search steps them against the band held from the start
    codes = ", ".join(str(code) for _, code in band_schedule(band))
    step = 100.0 * (stepped / held[band][3] - 1.0)
    print(f"deck_agreement: band step through {codes}: {stepped / 1e9:.5f} GHz, held {held[band][3] / 1e9:.5f} GHz, "
          f"from {STEP_WINDOWS[1][0] * 1e9:.0f} to {STEP_WINDOWS[1][1] * 1e9:.0f} ns", flush=True)
    print(f"band_step_pct = {step:.4f}")
    step_pass = abs(step) <= STEP_LIMIT_PCT
    print(f"deck_agreement: band step {'PASS' if step_pass else 'FAIL'} (within {STEP_LIMIT_PCT} % of the held core)",
          flush=True)
    return trials_pass and step_pass


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, core_search.SearchError, searches.OutOfRange) as error:
        print(f"deck_agreement: {error}", file=sys.stderr)
        sys.exit(1)
