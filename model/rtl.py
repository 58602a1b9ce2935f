import re
from dataclasses import dataclass
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "reatick_loop.sv"

NAMED = {
    "lock_window": "LOCK_WINDOW",
    "clamp": "FINE_CLAMP",
    "miss_limit": "MISS_LIMIT",
    "search_settle": "SEARCH_SETTLE",
    "search_cycles": "SEARCH_CYCLES",
    "final_cycles": "FINAL_CYCLES",
    "search_steps": "SEARCH_STEPS",
    "fine_per_count": "FINE_PER_COUNT",
    "relock_cycles": "RELOCK_CYCLES",
    "decimation": "DECIMATION",
}

# Counts that the logic writes as literals, each found by the one statement
# that sets it. A pattern that no longer matches fails the parse, so a change
# to the logic can't pass into the model unseen.
LITERAL = {
    "realign_cycles": r"REALIGN:\s*begin\s*if\s*\(cal_wait\s*!=\s*2'd(\d+)\)",
    "fine_blank": r"fine_target\s*=\s*fine_move\(fine_code,\s*decision,\s*fine_step_n\);\s*fine_blank_n\s*=\s*4'd(\d+);",
    "dist_blank": r"dist_code_n\s*=\s*dist_move\(dist_code,\s*decision\);\s*dist_blank_n\s*=\s*2'd(\d+);",
    "sign_blank": r"sign_blank_n\s*=\s*4'd(\d+);",
    "miss_step": r"if\s*\(window_missed\)\s*begin\s*fine_track_n\s*=\s*1'b0;\s*fine_fraction_n\s*=\s*3'd0;\s*fine_step_n\s*=\s*3'd(\d+);",
    "search_step": r"fine_step_n\s*=\s*searched\s*\?\s*3'd(\d+)",
    "load_step": r"relock_pending\s*\?\s*3'd(\d+)\s*:",
    "preload_step": r"relock_pending\s*\?\s*3'd\d+\s*:\s*3'd(\d+);",
    "dist_every": r"else\s+en_dist_n\s*=\s*\(slot\s*&\s*4'd(\d+)\)\s*==\s*4'd\d+;",
    "walk_miss_step": r"if\s*\(fine_first\)\s*fine_step_n\s*=\s*3'd(\d+);",
    "walk_run": r"fine_first\s*&&\s*fine_seen\s*&&\s*fine_run\s*==\s*2'd(\d+)\)",
    "walk_step": r"fine_run\s*==\s*2'd\d+\)\s*begin\s*fine_step_n\s*=\s*3'd(\d+);",
    "middle_fraction": r"fine_target\s*=\s*fine_middle;\s*fine_fraction_n\s*=\s*3'd(\d+);",
    "walk_reach": r"fine_far\s*=\s*\(\{1'b0,\s*fine_code\}\s*>\s*\{1'b0,\s*fine_anchor\}\s*\+\s*11'd(\d+)",
}

# Rules of the logic that the model follows without a count to read
RULE = {
    "walk_realign": r"if\s*\(fine_track_n\s*&&\s*fine_first\s*&&\s*!fine_realigned\s*&&\s*fine_far\)\s*begin"
                    r"\s*walk_realign\s*=\s*1'b1;",
}


class RtlError(Exception):
    pass


@dataclass(frozen=True)
class Sequence:
    lock_window: int
    clamp: int
    miss_limit: int
    search_settle: int
    search_cycles: int
    final_cycles: int
    search_steps: int
    fine_per_count: int
    relock_cycles: int          # DVFS time-out, from the end of the realignment
    convert_cycles: int         # drift conversion and the band hop check, with no hop
    load_settle: int            # shifted FINE settling before the realignment
    octave_cycles: int          # more settling for each doubling of the band step
    octaves: int                # doublings counted, from 2 bands up
    decimation: int             # reset value of the register
    realign_cycles: int
    fine_blank: int             # decisions blanked after an acquisition step
    dist_blank: int
    sign_blank: int             # tracking windows whose signs LOCK ignores
    miss_step: int              # acquisition step after a missed window
    search_step: int            # acquisition step after a count search
    load_step: int              # after a DVFS load
    preload_step: int           # after any other realignment
    dist_every: int             # acquisition windows a DIST window comes in
    walk_miss_step: int         # step after a miss in the walk from a DVFS load
    walk_run: int               # agreeing decisions, less two, before the walk doubles its step
    walk_step: int              # the doubled step
    middle_fraction: int        # tracking fraction halfway between the bracketing codes
    walk_reach: int             # codes from the loaded code that a walk may reverse at without realigning

    def load_cycles(self, band_step=0):
        """REF cycles from the N write to the realignment, for a step of
        band_step bands between the two entries and no drift band hop."""
        doublings = sum(band_step >= 2 ** octave for octave in range(1, self.octaves + 1))
        return self.convert_cycles + self.load_settle + self.octave_cycles * doublings

    @property
    def search_total(self):
        """Count search from its first step to its final count."""
        return (self.search_steps * (self.search_settle + self.search_cycles)
                + self.search_settle + self.final_cycles)


def _integer(text, name):
    value = int(text)
    if value <= 0:
        raise RtlError(f"{name} is {value}, expected a positive count")
    return value


def load_sequence(text, constant, path):
    """Cycles of the DVFS load, read from the LOAD state: the arithmetic
    steps, each ended by its count, one cycle for the band hop check, and
    the settling wait, fixed or growing with the band step."""
    block = re.search(r"\bLOAD:\s*begin(.*?)\n\s*HOLD:\s*begin", text, flags=re.S)
    if block is None:
        raise RtlError(f"{path}: no LOAD state ahead of the HOLD state")
    block = block.group(1)
    steps = re.findall(r"arith_count\s*==\s*5'\((\w+)\s*-\s*1\)", block)
    if len(steps) != 2:
        raise RtlError(f"{path}: the LOAD state ends {len(steps)} arithmetic steps by a count, expected 2")
    if not re.search(r"\bload_step_n\s*=\s*2'd3;", block):
        raise RtlError(f"{path}: the LOAD state has no single-cycle band hop check")
    convert = sum(constant(name) for name in steps) + 1

    fixed = re.findall(r"search_timer\s*==\s*11'\((\w+)\s*-\s*1\)", block)
    growing = re.findall(r"load_wait\s*=\s*11'\((\w+)\);", block)
    octave = re.findall(r"for\s*\(int\s+octave\s*=\s*1;\s*octave\s*<\s*(\d+);\s*octave\+\+\)\s*"
                        r"if\s*\(band_step\s*>=\s*5'\(1\s*<<\s*octave\)\)\s*"
                        r"load_wait\s*=\s*load_wait\s*\+\s*11'\((\w+)\);", block)
    if len(fixed) == 1 and not growing and not octave:
        return {"convert_cycles": convert, "load_settle": constant(fixed[0]), "octave_cycles": 0, "octaves": 0}
    if not fixed and len(growing) == 1 and len(octave) == 1 \
            and re.search(r"search_timer\s*==\s*load_wait\s*-\s*11'd1\)", block):
        limit, name = octave[0]
        return {"convert_cycles": convert, "load_settle": constant(growing[0]),
                "octave_cycles": constant(name), "octaves": int(limit) - 1}
    raise RtlError(f"{path}: the settling wait of the LOAD state is neither fixed nor by octaves of the band step")


def _text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RtlError(f"{path}: {error.strerror}") from None
    # comments go first, so that a constant named in a comment can't stand in
    text = re.sub(r"//[^\n]*", "", text)
    return re.sub(r"/\*.*?\*/", "", text, flags=re.S)


@dataclass(frozen=True)
class Watchdog:
    detect_edges: int           # ring_half edges from a REF fall to the restart of the gap count, at most
    gap_margin: int             # the gap limit is twice the last period plus this, in ring_half cycles


# The gap count must set LOR in every state, without a tracking term in front
WATCHDOG = {
    "detect": r"toggle_seen\s*=\s*toggle_sync\[(\d+)\]\s*!=\s*toggle_sync\[\d+\];",
    "margin": r"period_limit\s*=\s*\{1'b0,\s*period_last,\s*1'b0\}\s*\+\s*10'd(\d+);",
    "every_state": r"if\s*\(\{2'b00,\s*period_count\}\s*>\s*period_limit\s*\|\|",
}


def watchdog(path=RTL):
    """The loss-of-reference watchdog's gap rule, read from the logic."""
    text = _text(path)
    found = {}
    for name, pattern in WATCHDOG.items():
        matches = re.findall(pattern, text)
        if len(matches) != 1:
            raise RtlError(f"{path}: the watchdog's {name} statement is {'missing' if not matches else 'not unique'}")
        found[name] = matches[0]
    # the toggle passes the synchroniser, then one more flop for the edge
    return Watchdog(detect_edges=int(found["detect"]) + 1, gap_margin=int(found["margin"]))


def read(path=RTL):
    text = _text(path)
    # registers and their next values as one struct each (q.x and d.x) read
    # as the separate x and x_n
    text = re.sub(r"\bd\.(\w+)", r"\1_n", text)
    text = re.sub(r"\bq\.(\w+)", r"\1", text)

    def constant(name):
        found = re.findall(rf"\b(?:localparam|parameter)\s+int\s+{name}\s*=\s*(\d+)\s*[,;)]", text)
        if len(found) != 1:
            raise RtlError(f"{path}: {name} is {'missing' if not found else 'defined twice'}")
        return _integer(found[0], name)

    values = {field: constant(name) for field, name in NAMED.items()}
    values.update(load_sequence(text, constant, path))
    for field, pattern in LITERAL.items():
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise RtlError(f"{path}: the statement that sets {field} is "
                           f"{'missing' if not found else 'not unique'}")
        values[field] = _integer(found[0], field)
    for rule, pattern in RULE.items():
        if len(re.findall(pattern, text)) != 1:
            raise RtlError(f"{path}: the statement of the rule {rule} is missing or not unique")
    # the mask of the slot count, and the wait count before the last cycle
    values["dist_every"] += 1
    values["realign_cycles"] += 1
    return Sequence(**values)
