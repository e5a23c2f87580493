#!/usr/bin/env python3
"""Production trim of the riclock full-scale current.

The die converts a known 30 nA peak, 10 kHz current at phase 0 in mode real, first with N = 1 at the
mid code, then confirms the chosen code with N = 8 until the confirmed current lies within half a step
of 40 nA. The converter is a file of counts from a tester, ngspice on the transistor netlist, where all
readings share one session and one wake and the trim pins are altered between them, or the real-number
model in Icarus, where each reading is a conversion of its own after a wake.
"""

import argparse
import math
import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

TARGET_NA = 40.0
MID_CODE = 16
BASE_UNITS = 42
LAST_CODE = 31
DRIVE_V = 0.3
STIMULUS_HZ = 1e4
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
EDGE_S = 2e-9
PROBE_S = 25e-9
INIT_CYCLES = 128
SETTLE_CYCLES = 128
DRAW_PROBE = "@n.xdut.xcomparator.xm{}.nsg13_lv_nmos[delvto]"

# a step that prints more lines than this fails the trim; a session that hangs is ended by the bench's time limit
MAX_STEP_LINES = 5000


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


def trim(convert, log=print):
    """Runs the procedure with convert(code, periods) -> count and returns the chosen code."""
    count = convert(MID_CODE, ESTIMATE_PERIODS)
    estimate = fullscale_na(count, ESTIMATE_PERIODS)
    log(f"reading code {MID_CODE} N {ESTIMATE_PERIODS} count {count} ifs_na {estimate:.3f} "
        f"residue_pct {100 * RESIDUE_COUNTS / count:.2f}")
    code = code_for(estimate, MID_CODE)

    # the n = 1 estimate is only good to one count, about one code, so the n = 8 reading sets the code;
    # the law is trusted for one code either side, where a step of at most 2% against the law's 1.72%
    # costs under 0.3% of full scale, and a die sent further is read again at its new code
    for _ in range(MAX_CONFIRMATIONS):
        count = convert(code, CONFIRM_PERIODS)
        confirmed = fullscale_na(count, CONFIRM_PERIODS)
        log(f"reading code {code} N {CONFIRM_PERIODS} count {count} ifs_na {confirmed:.3f} "
            f"residue_pct {100 * RESIDUE_COUNTS / count:.2f}")
        better = code_for(confirmed, code)
        near = abs(better - code) <= 1
        code = better
        if near:
            break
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


class Schedule:
    """Clock edges of the planned readings of one session, counted from the first edge after wake."""

    def __init__(self, readings):
        self.windows = []
        opens = 1 + INIT_CYCLES
        for index in range(readings):
            periods = ESTIMATE_PERIODS if index == 0 else CONFIRM_PERIODS
            closes = opens + CYCLES_PER_PERIOD * periods
            self.windows.append((opens, closes, periods))
            opens = closes + SETTLE_CYCLES

    @staticmethod
    def edge(number):
        return WAKE_S + PERIOD_S / 2 + (number - 1) * PERIOD_S

    def stop(self, index):
        return self.edge(self.windows[index][1]) + PERIOD_S / 4

    def arm(self, index):
        """Start is sampled at phase 11 of the period ahead of the window, as in the conversion decks."""
        return self.edge(self.windows[index][0] - CYCLES_PER_PERIOD + 10) + PERIOD_S / 2

    def sources(self):
        start_steps = []
        periods_steps = [[] for _ in range(3)]
        for index, (_, _, periods) in enumerate(self.windows):
            arm = self.arm(index)
            start_steps += [(arm, 1), (arm + PERIOD_S, 0)]
            for bit in range(3):
                periods_steps[bit].append((arm, (int(math.log2(periods)) >> bit) & 1))
        lines = [f"vstart start_src 0 {step_pwl(start_steps)}"]
        lines += [f"vperiods{bit} periods{bit}_src 0 {step_pwl(steps)}" for bit, steps in enumerate(periods_steps)]
        return lines


def step_pwl(steps):
    """A logic level that starts low and steps at the given times, with 2 ns edges."""
    level = 0
    points = ["0 0"]
    for time, following in steps:
        if following != level:
            points += [f"{time:.9e} {LEVELS[level]}", f"{time + EDGE_S:.9e} {LEVELS[following]}"]
            level = following
    return f"pwl({' '.join(points)})" if len(points) > 1 else "0"


LEVELS = ("0", "{vdd}")


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


class Pipe:
    """An ngspice process in pipe mode: each step's output ends at the echo of its own mark."""

    def __init__(self, program, folder, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(program, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()
        self.steps = 0
        self.ended = False

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Output of the commands, or TrimError on an ngspice error, an early exit or a step past its line count."""
        self.steps += 1
        mark = f"trim_step_{self.steps}_done"
        self.log.write(f"* step {self.steps}\n")
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise TrimError(f"{self.log.name}: ngspice stopped reading commands") from None
        output = []
        while len(output) < MAX_STEP_LINES:
            line = self.lines.get()
            if line is None:
                # put the end back, so that a later step, such as the one that close sends while the
                # process is still exiting, ends too instead of waiting for ever
                self.lines.put(None)
                self.ended = True
                found = ERROR.search("".join(output))
                reason = f" ({found.group(0).strip()})" if found else ""
                raise TrimError(f"{self.log.name}: ngspice ended during step {self.steps}{reason}")
            self.log.write(line)
            self.log.flush()
            if line.strip() == mark:
                break
            output.append(line)
        else:
            self.kill()
            raise TrimError(f"{self.log.name}: step {self.steps} printed more than {MAX_STEP_LINES} lines")
        text = "".join(output)
        found = ERROR.search(text)
        if found:
            raise TrimError(f"{self.log.name}: ngspice failed ({found.group(0).strip()})")
        return text

    @property
    def running(self):
        return not self.ended and self.process.poll() is None

    def kill(self):
        if self.running:
            self.process.kill()
            self.process.wait()

    def close(self):
        if self.running:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.wait()
        self.log.close()


class Ngspice:
    """One ngspice session with one wake on the transistor netlist, at the tester's temperature and supply, on
    the die's own corner and draw: each reading resumes the transient where the last one stopped."""

    saved = ["clk", "sync", "done", "count", "drive_src", "vcm", "t0", "t1", "t2", "t3", "t4"]

    def __init__(self, root, folder, header, netlist, options="", program=("ngspice", "-p")):
        self.root, self.folder = Path(root).resolve(), Path(folder).resolve()
        self.schedule = Schedule(1 + MAX_CONFIRMATIONS)
        self.readings = 0
        self.code = MID_CODE
        self.stopped = 0.0
        self.final = self.schedule.stop(len(self.schedule.windows) - 1) + PERIOD_S
        self.tran_seconds = self.tran_points = None

        text = Path(header).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {TESTER_TEMP}", text)
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TESTER_VDD}", text)
        (self.folder / "trim_header.spice").write_text(text)
        logic = self.root / "build/rtl/riclock_cosim.vvp"
        if not logic.exists():
            raise TrimError(f"{logic} is missing: run make first")
        link = self.folder / "riclock_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
        self.write_deck(netlist)

        self.pipe = Pipe([*program, "trim_session.sp"], self.folder, self.folder / "trim_session.log")
        try:
            self.start(options)
        except TrimError:
            self.pipe.close()
            raise

    def write_deck(self, netlist):
        # the stimulus waits until the probe has found the clock edge that raises sync
        text = [
            "* trim_session",
            f'.include "{self.folder / "trim_header.spice"}"',
            f'.include "{Path(netlist).resolve()}"',
            f'.include "{self.root / "cells/riclock.spice"}"',
            f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
            f'.include "{self.root / "benches/interface.spice"}"',
            f".param t_wake={WAKE_S} t_stimulus={self.final} amplitude={DRIVE_V} trim_code={MID_CODE} "
            f"t_stop={self.final} conversions=0",
            f'.include "{self.root / "benches/conversion.sp"}"',
            "xsensor drive in cell_trim",
            "vmode0 mode0_src 0 0",
            "vmode1 mode1_src 0 0",
            *self.schedule.sources(),
            ".end",
        ]
        (self.folder / "trim_session.sp").write_text("\n".join(text) + "\n")

    def start(self, options):
        """Options, the draw, then wake and the probe of the first edge that raises sync."""
        control = (self.root / "benches/conversion.ctl").read_text()
        lines = re.findall(r"(?m)^option .*$", control)
        if options:
            lines.append(f"option {options}")
        output = self.pipe.send([
            *lines,
            f"save {' '.join(f'v({node})' for node in self.saved)}",
            f"let draw_uv = 1e6*({DRAW_PROBE.format(1)} - {DRAW_PROBE.format(2)})",
            'echo "draw_uv = $&draw_uv"',
        ])
        self.draw = read_draw(output, self.pipe.log.name)

        # the sine starts at the probed edge, which the transient has just passed, so it steps by under 1 mV
        probe = Schedule.edge(1) + PROBE_S
        self.advance(probe, f"tran 5n {self.final:.9e} 0 50n")
        half = TESTER_VDD / 2
        found = self.measure([f"meas tran edge when v(clk)={half} rise=1",
                              f"meas tran sync_rise when v(sync)={half} rise=1"])
        delay = found["sync_rise"] - found["edge"]
        if not 0 < delay < 20e-9:
            raise TrimError(f"{self.pipe.log.name}: sync rose {delay * 1e9:.1f} ns after the first clock edge")
        self.edge = found["edge"]
        self.pipe.send([f"alter @vstimulus[sin] = [ 0 {DRIVE_V} {STIMULUS_HZ:g} {self.edge:.9e} 0 0 ]"])

    def advance(self, until, command):
        output = self.pipe.send(["delete all", f"stop when time > {until:.9e}", command])
        name = f"reached_{self.readings}"
        reached = self.measure([f"meas tran {name} max time"])[name]
        if reached < until:
            raise TrimError(f"{self.pipe.log.name}: the transient stopped at {reached:.6e} s, short of {until:.6e} s")
        self.stopped = reached
        return output

    def measure(self, commands):
        names = [command.split()[2] for command in commands]
        output = self.pipe.send(commands)
        found = {}
        for name in names:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
            if not match:
                raise TrimError(f"{self.pipe.log.name}: no {name} was measured")
            try:
                found[name] = float(match.group(1))
            except ValueError:
                raise TrimError(f"{self.pipe.log.name}: {name} is {match.group(1)!r}, not a number") from None
        return found

    def __call__(self, code, periods):
        index = self.readings
        if index >= len(self.schedule.windows):
            raise TrimError(f"the session plans {len(self.schedule.windows)} readings, and a further one was asked")
        opens, closes, planned = self.schedule.windows[index]
        if periods != planned:
            raise TrimError(f"reading {index + 1} is planned at N = {planned}, and N = {periods} was asked")
        self.readings += 1
        number = self.readings

        # new code on the trim pins, which then settle with the dac until the window opens
        if code != self.code:
            self.pipe.send([f"alter vtrim{bit} dc = {TESTER_VDD * level}" for bit, level in enumerate(code_bits(code))])
            self.code = code

        until = self.schedule.stop(index)
        self.advance(until, "resume")

        half = TESTER_VDD / 2
        found = self.measure([f"meas tran done_{number} when v(done)={half} rise={number}"])
        done = found[f"done_{number}"]
        if abs(done - Schedule.edge(closes)) > PERIOD_S / 4:
            raise TrimError(f"{self.pipe.log.name}: done of reading {number} rose at {done:.6e} s, "
                            f"not at the edge {Schedule.edge(closes):.6e} s")

        # every trim pin at its rail for the whole window
        window = f"from={Schedule.edge(opens):.9e} to={Schedule.edge(closes):.9e}"
        found = self.measure([f"meas tran {extreme}{bit}_{number} {extreme} v(t{bit}) {window}"
                              for bit in range(5) for extreme in ("min", "max")])
        for bit, level in enumerate(code_bits(code)):
            low, high = (found[f"{extreme}{bit}_{number}"] / TESTER_VDD for extreme in ("min", "max"))
            if (level and low < 0.9) or (not level and high > 0.1):
                raise TrimError(f"{self.pipe.log.name}: trim pin {bit} left its level for code {code} "
                                f"in reading {number} ({low:.2f} to {high:.2f} of vdd)")
        if number == 1:
            self.check_stimulus()

        found = self.measure([f"meas tran count_{number} find v(count) at={done + 100e-9:.9e}"])
        return whole_count(found[f"count_{number}"], self.pipe.log.name)

    def check_stimulus(self):
        """The altered sine must peak a quarter period after the edge that raised sync, and dip at three quarters."""
        quarter = 1 / STIMULUS_HZ / 4
        found = self.measure([f"meas tran {name}_{part} find v({part}) at={self.edge + share * quarter:.9e}"
                              for name, share in (("peak", 1), ("dip", 3)) for part in ("drive_src", "vcm")])
        for name, sign in (("peak", 1), ("dip", -1)):
            swing = found[f"{name}_drive_src"] - found[f"{name}_vcm"]
            if abs(swing - sign * DRIVE_V) > 0.01 * DRIVE_V:
                raise TrimError(f"{self.pipe.log.name}: the stimulus reads {swing:.4f} V at its {name}, "
                                f"not {sign * DRIVE_V} V")

    @property
    def cycles(self):
        return (self.stopped - WAKE_S) / PERIOD_S

    def close(self):
        """Ends the session, after reading its simulation time and time points."""
        try:
            if self.pipe.running:
                output = self.pipe.send(["rusage trantime tranpoints"])
                for name, pattern in (("tran_seconds", "analysis time"), ("tran_points", "timepoints")):
                    match = re.search(rf"(?m)^Transient {pattern} = (\S+)", output)
                    if match:
                        setattr(self, name, float(match.group(1)))
        finally:
            self.pipe.close()


class Model:
    """The real-number model and the logic in Icarus, on one parameter file of the die at 27 C and 1.2 V."""

    def __init__(self, root, parameters, folder, seed=1, program="vvp"):
        self.program = program
        self.runner = Path(root).resolve() / "build/model/riclock_run.vvp"
        self.parameters = Path(parameters).resolve()
        self.folder = Path(folder).resolve()
        self.seed = seed
        self.readings = 0
        if not self.runner.exists():
            raise TrimError(f"{self.runner} is missing: run make model first")
        if not self.parameters.exists():
            raise TrimError(f"no parameter file {self.parameters}")

    def __call__(self, code, periods):
        self.readings += 1
        plan = self.folder / f"trim_plan_{self.readings}.txt"
        conductance = 1 / (TRIM_OHM + SOURCE_OHM)
        plan.write_text(f"0 {int(math.log2(periods))} {code} {known_current_na() * 1e-9:.6e} 0 {conductance:.6e}\n")
        command = [self.program, "-n", str(self.runner), f"+parameters={self.parameters}", f"+plan={plan}",
                   f"+seed={self.seed + self.readings}"]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"trim_model_{self.readings}.log").write_text(result.stdout + result.stderr)
        return read_model_count(result.stdout + result.stderr, result.returncode)


def read_model_count(text, status=0):
    """The count of a one-conversion model run, or TrimError on a failed or garbled run."""
    if status != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", text):
        raise TrimError(f"the model run failed (exit {status}): {text.strip()[-300:]}")
    match = re.search(r"(?m)^count_1 = (\S+)$", text)
    if not match or not re.fullmatch(r"-?\d+", match.group(1)):
        raise TrimError("the model run printed no count")
    return int(match.group(1))


ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!")


def whole_count(value, log="ngspice"):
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
    parser.add_argument("backend", choices=["ngspice", "file", "model"])
    parser.add_argument("--counts", help="tester counts, a line each: code N count")
    parser.add_argument("--folder", help="where the ngspice session goes (default $SIGNOFF_DIR)")
    parser.add_argument("--options", default="", help="ngspice options added to those of the conversion decks")
    parser.add_argument("--parameters", help="the model's parameter file of the die at 27 C and 1.2 V")
    parser.add_argument("--seed", type=int, default=1, help="first noise seed of the model's readings")
    options = parser.parse_args(argv)
    try:
        if options.backend == "file":
            if not options.counts:
                raise TrimError("the file back end needs --counts")
            trim(CountFile(options.counts))
            return 0
        if options.backend == "model":
            if not options.parameters:
                raise TrimError("the model back end needs --parameters")
            folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "."))
            folder.mkdir(parents=True, exist_ok=True)
            trim(Model(Path.cwd(), options.parameters, folder, options.seed))
            return 0

        environment = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in environment]
        if missing:
            raise TrimError(f"the ngspice back end needs {', '.join(missing)}")
        folder = Path(options.folder or environment.get("SIGNOFF_DIR", "."))
        folder.mkdir(parents=True, exist_ok=True)
        session = Ngspice(Path.cwd(), folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                          options.options)
        try:
            trim(session)
        finally:
            session.close()
        print(f"cycles = {session.cycles:.0f}")
        if session.tran_seconds is not None:
            print(f"tran_s = {session.tran_seconds:.1f}")
            print(f"tran_points = {session.tran_points:.0f}")
        print(f"draw_uv = {session.draw:.4f}")
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
