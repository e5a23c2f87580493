#!/usr/bin/env python3
"""Production trim of the riclock full-scale current.

The die converts a known 30 nA peak, 10 kHz current at phase 0 in mode real, first with N = 1 at the
mid code, then confirms the chosen code with N = 8 until the confirmed current lies within half a step
of 40 nA. The converter is either ngspice on the transistor netlist or a file of counts from a tester.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_NA = 40.0
MID_CODE = 16
BASE_UNITS = 42
LAST_CODE = 31
DRIVE_V = 0.3
TRIM_OHM = 10e6
SOURCE_OHM = 1e3
ESTIMATE_PERIODS = 1
CONFIRM_PERIODS = 8
MAX_CONFIRMATIONS = 3
RESIDUE_COUNTS = 1.75
CYCLES_PER_PERIOD = 128
TESTER_TEMP = 27
TESTER_VDD = 1.2
WAKE_S = 1e-6
PERIOD_S = 781.25e-9


class TrimError(Exception):
    pass


def known_current_na():
    return DRIVE_V / (TRIM_OHM + SOURCE_OHM) * 1e9


def fullscale_na(count, periods):
    """I_FS from a real count of the known current: count / M = (2 / pi) A / I_FS."""
    if count <= 0:
        raise TrimError(f"count {count} at N = {periods} is not positive, so the loop did not convert")
    cycles = CYCLES_PER_PERIOD * periods
    return 2 / math.pi * known_current_na() * cycles / count


def code_for(fullscale, code):
    """The code whose current is nearest 40 nA, by the law I_FS = I_u (42 + code)."""
    unit = fullscale / (BASE_UNITS + code)
    wanted = round(TARGET_NA / unit - BASE_UNITS)
    return min(max(wanted, 0), LAST_CODE)


def within_half_step(fullscale, code):
    unit = fullscale / (BASE_UNITS + code)
    return abs(fullscale - TARGET_NA) <= unit / 2


def trim(convert, log=print):
    """Runs the procedure with convert(code, periods) -> count and returns the chosen code."""
    count = convert(MID_CODE, ESTIMATE_PERIODS)
    estimate = fullscale_na(count, ESTIMATE_PERIODS)
    log(f"reading code {MID_CODE} N {ESTIMATE_PERIODS} count {count} ifs_na {estimate:.3f} "
        f"residue_pct {100 * RESIDUE_COUNTS / count:.2f}")
    code = code_for(estimate, MID_CODE)
    for _ in range(MAX_CONFIRMATIONS):
        count = convert(code, CONFIRM_PERIODS)
        confirmed = fullscale_na(count, CONFIRM_PERIODS)
        log(f"reading code {code} N {CONFIRM_PERIODS} count {count} ifs_na {confirmed:.3f} "
            f"residue_pct {100 * RESIDUE_COUNTS / count:.2f}")
        if within_half_step(confirmed, code):
            break
        better = code_for(confirmed, code)
        if better == code:
            break
        code = better
    log(f"code = {code}")
    return code


class CountFile:
    """Counts read by a tester, a line each: code N count."""

    def __init__(self, path):
        self.counts = {}
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            words = line.split()
            if len(words) != 3 or not all(re.fullmatch(r"-?\d+", word) for word in words):
                raise TrimError(f"{path}:{number}: expected 'code periods count', read {line!r}")
            code, periods, count = map(int, words)
            self.counts[(code, periods)] = count

    def __call__(self, code, periods):
        if (code, periods) not in self.counts:
            raise TrimError(f"no count for code {code} at N = {periods}")
        return self.counts[(code, periods)]


class Ngspice:
    """Converts on the transistor netlist, at the tester's temperature and supply on the die's own corner and draw."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder = Path(root), Path(folder)
        self.netlist = Path(netlist)
        text = Path(header).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {TESTER_TEMP}", text)
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TESTER_VDD}", text)
        self.header = self.folder / "trim_header.spice"
        self.header.write_text(text)
        logic = self.root / "build/rtl/riclock_cosim.vvp"
        if not logic.exists():
            raise TrimError(f"{logic} is missing: run make first")
        link = self.folder / "riclock_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
        self.runs = 0
        self.draws = []
        self.edge = self.probe()

    def __call__(self, code, periods):
        self.runs += 1
        name = f"trim_{self.runs}_code{code}_n{periods}"
        stop = WAKE_S + PERIOD_S / 2 + CYCLES_PER_PERIOD * (periods + 1) * PERIOD_S + 2 * PERIOD_S
        start = WAKE_S + PERIOD_S / 2 + 10.5 * PERIOD_S
        periods_bits = [(int(math.log2(periods)) >> bit) & 1 for bit in range(3)]
        output = self.run(name, f"t_stimulus={self.edge} amplitude={DRIVE_V} trim_code={code} t_stop={stop} conversions=1", [
            "xsensor drive in cell_trim",
            f"vstart start_src 0 pwl(0 0 {start} 0 {start + 2e-9} {{vdd}} {start + PERIOD_S} {{vdd}} "
            f"{start + PERIOD_S + 2e-9} 0)",
            "vmode0 mode0_src 0 0",
            "vmode1 mode1_src 0 0",
            *(f"vperiods{bit} periods{bit}_src 0 {{vdd*{value}}}" for bit, value in enumerate(periods_bits)),
        ], "conversion.ctl")
        count = read_count(output, 0, self.folder / f"{name}.log")
        self.draws.append(read_draw(output, self.folder / f"{name}.log"))
        return count

    def probe(self):
        """The clock edge that raises sync first after wake, where the stimulus starts its period."""
        sources = [f"v{name} {name}_src 0 0" for name in ("start", "mode0", "mode1", "periods0", "periods1", "periods2")]
        output = self.run("trim_probe", "t_stimulus=1 amplitude=0 trim_code=16 t_stop=0 conversions=0", sources, "probe.ctl")
        match = re.search(r"(?m)^edge = (\S+)\s*$", output)
        try:
            return float(match.group(1))
        except (AttributeError, ValueError):
            raise TrimError("the probe found no clock edge raising sync") from None

    def run(self, name, parameters, lines, control):
        text = [
            f"* {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.root / "cells/riclock.spice"}"',
            f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
            f".param t_wake={WAKE_S} {parameters}",
            f'.include "{self.root / "benches/conversion.sp"}"',
            *lines,
            f'.include "{self.root / "benches" / control}"',
            ".end",
        ]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(text) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        found = ERROR.search(done.stdout)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit {done.returncode}"
            raise TrimError(f"{self.folder / name}.log: ngspice failed ({reason})")
        return done.stdout


ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!")


def read_count(text, returncode, log="ngspice"):
    if returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise TrimError(f"{log}: ngspice failed ({found.group(0).strip() if found else f'exit {returncode}'})")
    match = re.search(r"(?m)^count_1 = (\S+)\s*$", text)
    if not match:
        raise TrimError(f"{log}: no count was printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise TrimError(f"{log}: the count {match.group(1)!r} is not a number") from None
    if abs(value - round(value)) > 0.01:
        raise TrimError(f"{log}: the count {value} is not a whole number")
    return int(round(value))


def read_draw(text, log="ngspice"):
    match = re.search(r"(?m)^draw_uv = (\S+)\s*$", text)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise TrimError(f"{log}: no mismatch fingerprint was printed") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("backend", choices=["ngspice", "file"])
    parser.add_argument("--counts", help="tester counts, a line each: code N count")
    parser.add_argument("--folder", help="where the ngspice decks go (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        if options.backend == "file":
            if not options.counts:
                raise TrimError("the file back end needs --counts")
            convert = CountFile(options.counts)
        else:
            environment = os.environ
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in environment]
            if missing:
                raise TrimError(f"the ngspice back end needs {', '.join(missing)}")
            folder = Path(options.folder or environment.get("SIGNOFF_DIR", "."))
            folder.mkdir(parents=True, exist_ok=True)
            convert = Ngspice(Path.cwd(), folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        trim(convert)
        draws = getattr(convert, "draws", [])
        if draws:
            if max(draws) - min(draws) > 1e-3:
                raise TrimError(f"the trim runs saw different mismatch draws: {draws}")
            print(f"draw_uv = {draws[0]:.4f}")
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
