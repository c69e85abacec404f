import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from olas_cases import TABLES, cases
from olas_loop import (PARAMS, CodeTable, Conditions, FbModel, check_search, level_at, narrowest,
                       pull_in_code, pulses, search_duration, search_landings)

GATE_DELAY = 0.1e-9            # the bench's output gate of the mux (olas_ref_gate_delay.sv)
BIAS_READY = 200               # ns from en_bias to ready
SPI_HALF = 50                  # ns, a 10 MHz SPI clock
POLL = 50                      # ns between looks at the state record
SEED = 7

OFF, BIAS, VCO, SEARCH, CLOSE, WAIT_LOCK, LOCKED = range(7)
SETTLE, WINDOW, READ = range(1, 4)   # band search phases
CTRL, BANK, PUMP, STATUS, CODE, DIV = range(6)
ST_LOCKED, ST_LOL, ST_REF_LOST, ST_FAIL, ST_BUSY = (1 << bit for bit in range(5))
CTRL_A, CTRL_B = 0b010, 0b011  # ref_sel with auto_relock set
RESTART = 0b100
OVERRIDE = 0x10
LOCK_WINDOWS = PARAMS["LOCK_WINDOWS"]
FIGURES = os.environ.get("OLAS_LOGIC_FIGURES", "figures.jsonl")


def now():
    return get_sim_time("fs") * 1e-15


def to_fs(t):
    return int(round(t * 1e15))


def level(handle):
    value = handle.value
    return int(value) if value.is_resolvable else -1


class RefClock:
    def __init__(self, signal):
        self.signal = signal
        self.clock = None
        self.period = None
        self.start_time = None

    def start(self, f):
        period = 2 * round(0.5e15 / f)
        self.period = period * 1e-15
        self.start_time = now()
        self.clock = Clock(self.signal, period, unit="fs")
        self.clock.start(start_high=True)

    def stop(self):
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        self.signal.value = 0

    @property
    def running(self):
        return self.clock is not None


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.table = CodeTable(TABLES[case.corner])
        self.model = FbModel(self.table)
        self.rng = random.Random(SEED)
        self.epsilon = case.options.get("epsilon", 0.0)
        self.jitter = case.options.get("jitter", 0.0)
        self.ready_delay = case.options.get("ready_delay_ns", BIAS_READY)
        self.refs = {"a": RefClock(dut.ref_a), "b": RefClock(dut.ref_b)}
        self.states = []          # (time, state, bank, search_fail)
        self.decisions = []       # (time, trial code, window, count)
        self.locked = []          # (time, locked)
        self.traces = {}          # name: [(time, level)] while a trace runs
        self.release = None
        self.faults = []
        self.notes = []

    def check(self, ok, text):
        if not ok:
            self.faults.append(text)
        return ok

    # STIMULUS AND MODELS

    async def begin(self, run_a=True, run_b=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.spi_csn.value = 1
        dut.spi_sclk.value = 0
        dut.spi_mosi.value = 0
        dut.ready.value = 0
        dut.fb.value = 0
        self.refs["a"].stop()
        self.refs["b"].stop()
        await Timer(10, "ns")
        if run_a:
            self.refs["a"].start(self.case.f_ref_a)
        if run_b:
            self.refs["b"].start(self.case.f_ref_b)
        for task in (self.fb_source(), self.bias(), self.watch_state(), self.watch_search(),
                     self.watch_locked()):
            cocotb.start_soon(task)
        for name in ("hold", "en_cp", "vint_c", "en_bias", "en_vco", "ready"):
            cocotb.start_soon(self.trace(name, getattr(dut, name)))
        await Timer(100, "ns")
        dut.rst_n.value = 1
        self.release = now()

    def conditions(self):
        dut = self.dut
        hold = level(dut.hold) == 1
        closed = level(dut.en_cp) == 1 and not hold
        ref = None
        for name, enable in (("a", dut.u_clocks.en_a), ("b", dut.u_clocks.en_b)):
            clock = self.refs[name]
            if level(enable) == 1 and clock.running:
                ref = (clock.start_time + GATE_DELAY, clock.period)
        return Conditions(hold, closed, level(dut.bank), ref, self.epsilon, level(dut.icp))

    async def wait_until(self, t):
        delay = to_fs(t) - get_sim_time("fs")
        if delay <= 0:
            raise RuntimeError(f"fb edge scheduled in the past ({delay} fs)")
        await Timer(delay, "fs")

    async def fb_source(self):
        dut = self.dut
        t, n = None, 0
        while True:
            if not (level(dut.en_vco) == 1 and level(dut.en_div) == 1):
                dut.fb.value = 0
                t = None
                self.model.restart()
                await Timer(10, "ns")
                continue
            if t is None:
                t, n = now() + 1e-9, 0
                await self.wait_until(t)
                dut.fb.value = 1
            t_next = self.model.next_edge(t, n, self.conditions())
            t_edge = t_next + (self.rng.uniform(-self.jitter, self.jitter) if self.jitter else 0.0)
            await self.wait_until(0.5 * (t + t_next))
            dut.fb.value = 0
            await self.wait_until(t_edge)
            dut.fb.value = 1
            t, n = t_next, n + 1

    async def bias(self):
        dut = self.dut
        while True:
            await dut.en_bias.value_change
            if level(dut.en_bias) == 1:
                await First(Timer(self.ready_delay, "ns"), dut.en_bias.value_change)
                dut.ready.value = 1 if level(dut.en_bias) == 1 else 0
            else:
                dut.ready.value = 0

    async def spi(self, address, data=None, last_fall=None, last_rise=None):
        """One frame; returns the byte read (0 for a write). last_rise and
        last_fall, when given, are awaited before the 16th rising sclk edge
        and before the falling edge after it."""
        dut = self.dut
        word = ((0 if data is not None else 1) << 15) | (address << 8) | (data or 0)
        dut.spi_csn.value = 0
        await Timer(SPI_HALF, "ns")
        value = 0
        for i in range(16):
            dut.spi_mosi.value = (word >> (15 - i)) & 1
            await Timer(SPI_HALF, "ns")
            if i >= 8:
                value = (value << 1) | max(level(dut.spi_miso), 0)
            if i == 15 and last_rise is not None:
                await last_rise()
            dut.spi_sclk.value = 1
            if i == 15 and last_fall is not None:
                await last_fall()
            else:
                await Timer(SPI_HALF, "ns")
            dut.spi_sclk.value = 0
        await Timer(SPI_HALF, "ns")
        dut.spi_csn.value = 1
        await Timer(SPI_HALF, "ns")
        return value

    # MONITORS

    async def watch_state(self):
        seq = self.dut.u_seq
        while True:
            await ReadOnly()
            self.states.append((now(), level(seq.state), level(self.dut.bank), level(seq.search_fail)))
            await seq.state.value_change

    async def watch_search(self):
        search = self.dut.u_seq.u_search
        while True:
            await RisingEdge(search.decide)
            await ReadOnly()
            window = PARAMS["W_COARSE"] if level(search.step) < 2 else PARAMS["W_FINE"]
            self.decisions.append((now(), level(search.code), window, level(search.count)))

    async def watch_locked(self):
        while True:
            await ReadOnly()
            self.locked.append((now(), level(self.dut.locked)))
            await self.dut.locked.value_change

    async def trace(self, name, handle):
        if name in self.traces:
            raise RuntimeError(f"{name} traced twice")
        record = self.traces[name] = []
        while True:
            await ReadOnly()
            record.append((now(), level(handle)))
            await handle.value_change

    # RECORDS

    def entry(self, state, after=0.0):
        for t, s, _, _ in self.states:
            if t >= after and s == state:
                return t
        return None

    async def wait_entry(self, state, after, limit_us):
        for _ in range(int(limit_us * 1000 / POLL)):
            t = self.entry(state, after)
            if t is not None:
                return t
            await Timer(POLL, "ns")
        self.faults.append(f"state {state} not reached within {limit_us} us")
        return None

    def locked_between(self, t0, t1):
        """Whether locked was high at any time in [t0, t1]."""
        value = 0
        for t, v in self.locked:
            if t <= t0:
                value = v
            elif t <= t1 and v == 1:
                return True
        return value == 1

    def ref_period(self, name):
        return self.refs[name].period

    def window_time(self, name="a"):
        return PARAMS["W_LOCK"] * self.ref_period(name)

    def check_last_search(self, after, ref_name="a", table=None):
        """Check the first search that starts after `after` and closes; returns its result."""
        start = end = None
        for t, state, bank, fail in self.states:
            if t < after:
                continue
            if state == SEARCH:
                start, end = t, None
            elif state == CLOSE and start is not None:
                end, result = t, (bank, bool(fail))
                break
        if end is None:
            self.faults.append("no search that closed")
            return None
        decisions = [(c, w, n) for t, c, w, n in self.decisions if start <= t <= end]
        record = [(t, s) for t, s, _, _ in self.states if start <= t <= end]
        cycles = search_duration(record, self.ref_period(ref_name), SEARCH, CLOSE)
        f_ref = 1.0 / self.ref_period(ref_name)
        self.faults += check_search(decisions, result, table or self.table, f_ref, cycles)
        self.last_decisions = decisions
        self.notes.append(f"search at {f_ref / 1e6:.4f} MHz: windows {decisions}, closed on {result}, "
                          f"{cycles:.1f} reference cycles")
        return result

    async def status(self):
        return await self.spi(STATUS)

    async def wait_locked(self, after, windows, ref_name="a"):
        limit = after + windows * self.window_time(ref_name)
        while now() < limit:
            if level(self.dut.locked) == 1:
                return now()
            await Timer(POLL, "ns")
        self.faults.append(f"not locked within {windows} lock windows")
        return None

    def figure(self, name, value):
        with open(FIGURES, "a") as f:
            f.write(json.dumps({"case": self.case.name, "name": name, "value": value}) + "\n")

    def done(self):
        for note in self.notes:
            self.dut._log.info(note)
        assert not self.faults, "; ".join(self.faults)



# CASES

async def case_search(b):
    await b.begin()
    t_close = await b.wait_entry(CLOSE, 0.0, 20)
    if t_close is None:
        return
    result = b.check_last_search(0.0)
    if result is None:
        return
    options = b.case.options
    if "code" in options:
        code, side = options["code"], options["side"]
        trials = [(w, n) for c, w, n in b.last_decisions[:4] if c == code]
        if b.check(trials, f"code {code} was never a trial"):
            window, count = trials[0]
            if side == "kept":
                b.check(count in (window, window + 1), f"code {code} counted {count}, expected {window} to keep it")
            else:
                b.check(count in (window - 1, window - 2), f"code {code} counted {count}, expected {window - 1} to reject it")
    if "expect" in options:
        b.check(result == tuple(options["expect"]), f"closed on {result}, expected {options['expect']}")
    code = await b.spi(CODE)
    status = await b.status()
    b.check(code == result[0], f"CODE reads {code}, the bank closed on {result[0]}")
    b.check(bool(status & ST_FAIL) == result[1], f"STATUS search_fail {bool(status & ST_FAIL)}, expected {result[1]}")
    return t_close, result


async def case_no_bracket(b):
    outcome = await case_search(b)
    if outcome is None:
        return
    t_close, _ = outcome
    window = b.window_time()
    await Timer(int((LOCK_WINDOWS + 2) * window * 1e9), "ns")
    b.check(not b.locked_between(t_close, now()), "locked with no code bracketing the target")
    b.check(b.model.mode == "rail", f"loop model in {b.model.mode}, expected at a rail")
    if b.case.options.get("timeout"):
        timeout = PARAMS["LOCK_TIMEOUT"] * window
        t_again = await b.wait_entry(SEARCH, t_close, (timeout + 4 * window) * 1e6)
        if t_again is not None:
            cycles = (t_again - t_close) / b.ref_period("a")
            low = PARAMS["LOCK_TIMEOUT"] * PARAMS["W_LOCK"]
            b.check(low <= cycles <= low + 16, f"new search {cycles:.0f} reference cycles after CLOSE, expected {low}")


async def case_lock(b, ref_name="a", after=0.0):
    t_close = await b.wait_entry(CLOSE, after, 20)
    if t_close is None:
        return None
    table = b.table
    result = b.check_last_search(after, ref_name)
    t_lock = await b.wait_locked(t_close, LOCK_WINDOWS + 3, ref_name)
    if t_lock is None:
        return None
    windows = (t_lock - t_close) / b.window_time(ref_name)
    b.notes.append(f"locked {windows:.2f} lock windows after CLOSE")
    b.check(windows >= LOCK_WINDOWS, f"locked {windows:.2f} windows after CLOSE, expected at least {LOCK_WINDOWS}")
    b.check(b.model.mode == "closed", f"loop model in {b.model.mode} while locked")
    if result is not None:
        f_vco = 32 / b.ref_period(ref_name)
        b.check(table.vctrl_for(result[0], f_vco) is not None, f"code {result[0]} cannot reach the target")
    return t_lock


def rises(record, after=0.0):
    return [t for (t0, v0), (t, v) in zip(record, record[1:]) if v0 != 1 and v == 1 and t >= after]


def check_startup(b, t_release, ref_name="a"):
    """BIAS waits for ready, VCO runs class B then class C for VCO_WAIT reference
    cycles, hold stays asserted until CLOSE and the pump is enabled from CLOSE."""
    period = b.ref_period(ref_name)
    traces = b.traces
    bias_on, ready_on, vco_on, class_c = (rises(traces[name], t_release)[:1]
                                          for name in ("en_bias", "ready", "en_vco", "vint_c"))
    t_search, t_close = b.entry(SEARCH, t_release), b.entry(CLOSE, t_release)
    if not b.check(bias_on and ready_on and vco_on and class_c and t_search and t_close,
                   "start-up incomplete"):
        return
    b.check(vco_on[0] > ready_on[0], "VCO enabled before the bias was ready")
    b.check((vco_on[0] - ready_on[0]) / period <= 10, "VCO enabled late after ready")
    half = PARAMS["VCO_WAIT"] / 2
    b.check(abs((class_c[0] - vco_on[0]) / period - half) <= 2,
            f"vint_c rose {(class_c[0] - vco_on[0]) / period:.1f} reference cycles after en_vco, expected {half:.0f}")
    b.check(abs((t_search - vco_on[0]) / period - PARAMS["VCO_WAIT"]) <= 2,
            f"SEARCH {(t_search - vco_on[0]) / period:.1f} reference cycles after en_vco")
    b.check(level_at(traces["hold"], t_close - 1e-12) == 1 and level_at(traces["hold"], t_close + 1e-12) == 0,
            "hold does not fall at CLOSE")
    b.check(not [t for t, v in traces["hold"] if t_release < t < t_close and v != 1], "hold dropped before CLOSE")
    b.check(level_at(traces["en_cp"], t_close - 1e-12) == 0 and level_at(traces["en_cp"], t_close + 1e-12) == 1,
            "en_cp does not rise at CLOSE")
    b.notes.append(f"start-up: en_bias {(bias_on[0] - t_release) * 1e9:.0f} ns after reset, en_vco "
                   f"{(vco_on[0] - ready_on[0]) / period:.1f} cycles after ready, vint_c "
                   f"{(class_c[0] - vco_on[0]) / period:.1f} and SEARCH {(t_search - vco_on[0]) / period:.1f} "
                   f"cycles after en_vco")


async def case_lock_only(b):
    await b.begin()
    t_lock = await case_lock(b)
    if t_lock is None:
        return
    check_startup(b, b.release)
    first = rises(b.locked, b.release)
    if b.check(first, "no rise of locked in the record"):
        b.figure("reset_to_locked_s", first[0] - b.release)
        b.notes.append(f"locked {(first[0] - b.release) * 1e6:.2f} us after reset")
    status = await b.status()
    b.check(status & ST_LOCKED and not status & (ST_LOL | ST_FAIL | ST_BUSY | ST_REF_LOST),
            f"STATUS {status:#04x} in lock")


async def case_fb_off(b):
    await b.begin()
    t_close = await b.wait_entry(CLOSE, 0.0, 20)
    if t_close is None:
        return
    b.check_last_search(0.0)
    await Timer(int((LOCK_WINDOWS + 4) * b.window_time() * 1e9), "ns")
    b.check(not b.locked_between(t_close, now()), f"locked with fb off by {b.epsilon:+g}")
    window = b.window_time()
    b.notes.append("locked changes, in lock windows after CLOSE: " +
                   str([(round((t - t_close) / window, 2), v) for t, v in b.locked if t > t_close]))
    status = await b.status()
    b.check(status & ST_LOL, f"loss of lock not flagged, STATUS {status:#04x}")
    b.check(not status & ST_LOCKED, f"STATUS {status:#04x} reads locked")


async def case_jitter(b):
    await b.begin()
    t_lock = await case_lock(b)
    if t_lock is None:
        return
    await Timer(int(10 * b.window_time() * 1e9), "ns")
    drops = [t for t, v in b.locked if t > t_lock and v != 1]
    b.check(not drops, f"lock lost at {drops[:1]} with edge jitter")
    status = await b.status()
    b.check(status & ST_LOCKED and not status & ST_LOL, f"STATUS {status:#04x} after 10 windows with jitter")


async def case_ref_missing(b):
    await b.begin(run_a=False)
    await Timer(2, "us")
    b.check(level(b.dut.en_bias) == 0 and level(b.dut.hold) == 1, "outputs moved with no reference")
    t_select = now()
    await b.spi(CTRL, CTRL_B)
    t_lock = await case_lock(b, "b", after=t_select)
    if t_lock is not None:
        status = await b.status()
        b.check(status & ST_LOCKED, f"STATUS {status:#04x} on ref_b")


async def check_ref_lost(b, t_stop):
    fb_period = 32 / b.table.freq(level(b.dut.bank), b.table.vmid)
    await Timer(int((PARAMS["WATCHDOG"] + 8) * fb_period * 1e12), "ps")
    b.check(level(b.dut.hold) == 1, "hold not asserted after the reference stopped")
    b.check(level(b.dut.locked) == 0, "locked still set after the reference stopped")
    b.check(level(b.dut.en_vco) == 1 and level(b.dut.en_bias) == 1, "bias or VCO switched off")
    status = await b.status()
    b.check(status & ST_REF_LOST, f"ref_lost not flagged, STATUS {status:#04x}")


async def case_ref_stop_locked(b):
    await b.begin()
    if await case_lock(b) is None:
        return
    t_stop = now()
    b.refs["a"].stop()
    await check_ref_lost(b, t_stop)
    await Timer(1, "us")
    t_restart = now()
    b.refs["a"].start(b.case.f_ref_a)
    if await case_lock(b, "a", after=t_restart) is None:
        return
    status = await b.status()
    b.check(status & ST_REF_LOST, f"ref_lost not sticky, STATUS {status:#04x}")
    await b.spi(STATUS, ST_REF_LOST)
    await Timer(200, "ns")
    status = await b.status()
    b.check(not status & ST_REF_LOST and status & ST_LOCKED, f"STATUS {status:#04x} after clearing ref_lost")


async def case_ref_stop_search(b):
    await b.begin()
    for _ in range(400):
        if len(b.decisions) >= 2:
            break
        await Timer(POLL, "ns")
    if not b.check(len(b.decisions) >= 2, "search did not start"):
        return
    b.refs["a"].stop()
    await check_ref_lost(b, now())
    t_select = now()
    await b.spi(CTRL, CTRL_B)
    await case_lock(b, "b", after=t_select)


async def case_switch(b):
    dut = b.dut
    await b.begin()
    if await case_lock(b) is None:
        return
    for name, handle in (("clk_half", dut.u_clocks.clk_half), ("ref", dut.u_clocks.ref_out),
                         ("half_rst_n", dut.u_clocks.half_rst_n), ("idle", dut.u_fb.idle)):
        cocotb.start_soon(b.trace(name, handle))
    offset = b.case.options["offset_ps"]

    async def last_fall():
        await Timer(25, "ns")
        await RisingEdge(dut.ref_a)
        if offset:
            await Timer(offset, "ps")

    t_write = now()
    await b.spi(CTRL, CTRL_B, last_fall=last_fall)
    t_close = await b.wait_entry(CLOSE, t_write, 20)
    if t_close is None:
        return
    b.check_last_search(t_write, "b")

    # clk_half: no pulse under one reference period; a runt on ref only inside the reset
    shortest = min(b.ref_period("a"), b.ref_period("b"))
    for value in (0, 1):
        narrow = narrowest(b.traces["clk_half"], value)
        b.check(narrow is None or narrow[0] >= 0.99 * shortest,
                f"clk_half {value}-pulse of {narrow and narrow[0] * 1e12:.0f} ps")
    runts = [(start, width) for start, width, v in pulses(b.traces["ref"]) if v == 1 and width < 0.4 * shortest]
    if offset >= 100:
        b.check(runts, f"no runt on ref for a clear {offset} ps after the edge")
    for start, width in runts:
        b.check(level_at(b.traces["half_rst_n"], start) == 0,
                f"ref runt of {width * 1e12:.0f} ps at {start * 1e9:.3f} ns outside the clk_half reset")
    states = [s for t, s, _, _ in b.states if t_write <= t <= t_close]
    b.check(all(s in (LOCKED, OFF, SEARCH, CLOSE) for s in states) and SEARCH in states,
            f"states after the switch {states}")
    b.check(all(s >= 0 for _, s, _, _ in b.states), "sequencer state unknown")
    for name in ("en_vco", "en_bias", "vint_c"):
        b.check(all(v == 1 for t, v in b.traces[name] if t >= t_write), f"{name} dropped during the switch")
        b.check(level_at(b.traces[name], t_write) == 1, f"{name} low before the switch")
    idle = max(v for _, v in b.traces["idle"])
    b.check(idle < PARAMS["WATCHDOG"], f"watchdog counted {idle} fb cycles without a heartbeat in the switch")
    status = await b.status()
    b.check(not status & ST_REF_LOST, f"ref_lost set by a switch to a running reference, STATUS {status:#04x}")
    b.notes.append(f"watchdog's longest count in the switch {idle} of {PARAMS['WATCHDOG']} fb cycles")
    b.notes.append(f"clear {offset} ps after a ref_a edge: runts on ref "
                   f"{[round(width * 1e12) for _, width in runts]} ps, narrowest clk_half pulses "
                   f"{[round(narrowest(b.traces['clk_half'], v)[0] * 1e12) for v in (0, 1)]} ps")
    if b.case.options.get("relock"):
        t_lock = await b.wait_locked(t_close, LOCK_WINDOWS + 3, "b")
        if t_lock is not None:
            b.notes.append(f"locked on ref_b {(t_lock - t_close) / b.window_time('b'):.2f} lock windows after CLOSE")


async def case_override(b):
    dut = b.dut
    await b.begin()
    await Timer(50, "ns")
    await b.spi(BANK, 0x10 | 9)
    t_close = await b.wait_entry(CLOSE, 0.0, 20)
    if t_close is None:
        return
    b.check(b.entry(SEARCH) is None and not b.decisions, "searched with the bank overridden")
    b.check(level(dut.bank) == 9, f"bank {level(dut.bank)} with override code 9")
    if await b.wait_locked(t_close, LOCK_WINDOWS + 3) is None:
        return
    code = await b.spi(CODE)
    b.check(code == 9, f"CODE reads {code} under override")

    # override off: a search
    t_off = now()
    await b.spi(BANK, 0x00)
    if await case_lock(b, "a", after=t_off) is None:
        return

    # override on while locked: closes again on the new code with no search
    t_on = now()
    await b.spi(BANK, 0x10 | 7)
    t_close = await b.wait_entry(CLOSE, t_on, 5)
    b.check(b.entry(SEARCH, t_on) is None, "searched when the override was set while locked")
    b.check(level(dut.bank) == 7, f"bank {level(dut.bank)} with override code 7")


async def case_pump(b):
    dut = b.dut
    await b.begin()
    await Timer(20, "ns")
    b.check(level(dut.icp) == 6, f"icp {level(dut.icp)} after reset, expected 6")
    t_lock = await case_lock(b)
    if t_lock is None:
        return
    await b.spi(PUMP, 11)
    b.check(level(dut.icp) == 11, f"icp {level(dut.icp)} after writing 11")
    pump = await b.spi(PUMP)
    b.check(pump == 11, f"PUMP reads {pump}")
    ratio = await b.spi(DIV)
    b.check(ratio == PARAMS["N_DIV"], f"DIV reads {ratio}, N_DIV is {PARAMS['N_DIV']}")
    await Timer(int(2 * b.window_time() * 1e9), "ns")
    drops = [t for t, v in b.locked if t > t_lock and v != 1]
    b.check(not drops, "lock lost on a pump code change")


async def case_reset_search(b):
    dut = b.dut
    await b.begin()
    await b.spi(PUMP, 9)
    for _ in range(400):
        if len(b.decisions) >= 2:
            break
        await Timer(POLL, "ns")
    if not b.check(len(b.decisions) >= 2, "search did not start"):
        return
    dut.rst_n.value = 0
    await Timer(200, "ns")
    outputs = {name: level(getattr(dut, name)) for name in
               ("en_bias", "en_vco", "en_div", "en_buf", "en_cp", "hold", "vint_c", "locked", "bank", "icp")}
    expected = dict(en_bias=0, en_vco=0, en_div=0, en_buf=0, en_cp=0, hold=1, vint_c=0, locked=0, bank=8, icp=6)
    b.check(outputs == expected, f"outputs in reset {outputs}")
    t_release = now()
    dut.rst_n.value = 1
    t_vco = await b.wait_entry(VCO, t_release, 5)
    b.check(t_vco is not None and b.entry(BIAS, t_release) is not None, "start-up did not rerun from BIAS")
    await case_lock(b, "a", after=t_release)


async def case_slip(b):
    """Lock, then the loop loses frequency by 5e-3: with auto_relock the
    logic searches again; without, it keeps the code and locks again once the
    error is gone."""
    relock = b.case.options["auto_relock"]
    await b.begin()
    if not relock:
        await Timer(50, "ns")
        await b.spi(CTRL, CTRL_A & ~0b010)
    t_lock = await case_lock(b)
    if t_lock is None:
        return
    b.epsilon = 5e-3
    t_slip = now()
    for _ in range(int(4 * b.window_time() * 1e9 / POLL)):
        if level(b.dut.locked) == 0:
            break
        await Timer(POLL, "ns")
    t_lost = now()
    b.check(level(b.dut.locked) == 0, "lock kept with fb off by 5e-3")
    await Timer(int(2 * b.window_time() * 1e9), "ns")
    status = await b.status()
    b.check(status & ST_LOL, f"loss of lock not flagged, STATUS {status:#04x}")
    searched = b.entry(SEARCH, t_slip)
    if relock:
        b.check(searched is not None and searched <= t_lost + 4 * b.ref_period("a"),
                "no new search after loss of lock with auto_relock")
        return
    b.check(searched is None, "searched after loss of lock without auto_relock")
    b.epsilon = 0.0
    t_back = await b.wait_locked(now(), LOCK_WINDOWS + 3)
    b.check(b.entry(SEARCH, t_slip) is None, "searched while waiting for lock without auto_relock")
    if t_back is not None:
        b.notes.append(f"locked again {(t_back - t_lost) / b.window_time():.2f} windows after the loss, no search")


async def case_override_in_close(b):
    """A bank override written so that the sequencer takes it in the CLOSE
    cycle: the loop must close again on the override code and lock there."""
    dut = b.dut
    seq, search = dut.u_seq, dut.u_seq.u_search
    target = 32 * b.case.f_ref_a
    landings = search_landings(b.table, b.case.f_ref_a)
    reachable = [c for c in range(16) if c not in landings and b.table.vctrl_for(c, target) is not None]
    if not b.check(reachable, f"no code other than the landings {sorted(landings)} reaches the target"):
        return
    code = min(reachable, key=lambda c: abs(b.table.freq(c, b.table.vmid) - target))
    await b.begin()
    if await b.wait_entry(SEARCH, 0.0, 10) is None:
        return

    # The synchroniser hands the write's toggle over on the second clk_half edge after it, and
    # the search closes on the second edge after its last READ phase begins.
    async def in_last_read():
        while True:
            await RisingEdge(dut.u_clocks.clk_half)
            await ReadOnly()
            if level(search.phase) == READ and level(search.step) == 4 and level(search.timer) == 1:
                break
        await Timer(2, "ns")

    async def watch_close():
        while True:
            await RisingEdge(dut.u_clocks.clk_half)
            await ReadOnly()
            if level(seq.state) == CLOSE:
                return level(seq.cfg_load) == 1

    close_task = cocotb.start_soon(watch_close())
    await b.spi(BANK, OVERRIDE | code, last_rise=in_last_read)
    t_close = now()
    b.check(await close_task, "the override write was not taken in the CLOSE cycle")
    t_lock = await b.wait_locked(t_close, LOCK_WINDOWS + 4)
    b.check(level(dut.bank) == code, f"bank {level(dut.bank)} after an override to code {code} in CLOSE")
    if t_lock is not None:
        read = await b.spi(CODE)
        b.check(read == code, f"CODE reads {read}, override code {code}")
        b.notes.append(f"override to code {code} in the CLOSE cycle (landings {sorted(landings)}): "
                       f"locked {(t_lock - t_close) / b.window_time():.2f} windows later on code {level(dut.bank)}")


async def case_restart_locked(b):
    """The restart bit while locked: a new search on the same reference and
    lock again; the bit reads 0."""
    dut = b.dut
    await b.begin()
    if await case_lock(b) is None:
        return
    t_write = now()
    await b.spi(CTRL, CTRL_A | RESTART)
    ctrl = await b.spi(CTRL)
    b.check(ctrl == CTRL_A, f"CTRL reads {ctrl:#04x} after a restart, expected {CTRL_A:#04x}")
    t_lock = await case_lock(b, "a", after=t_write)
    b.check(b.entry(SEARCH, t_write) is not None, "no new search after the restart")
    drops = [t for t, v in b.locked if t > t_write and v != 1]
    b.check(drops, "locked stayed high through the restart")
    for name in ("en_vco", "en_bias", "vint_c"):
        b.check(all(v == 1 for t, v in b.traces[name] if t >= t_write), f"{name} dropped during the restart")
    if t_lock is not None:
        b.notes.append(f"locked again {(t_lock - t_write) * 1e6:.2f} us after the restart")
        status = await b.status()
        b.check(status & ST_LOCKED and not status & ST_REF_LOST, f"STATUS {status:#04x} after the restart")


async def case_clear_loss_of_lock(b):
    """Loss of lock is sticky until a 1 is written to its status bit; a write
    of 0 leaves it."""
    await b.begin()
    await Timer(50, "ns")
    await b.spi(CTRL, CTRL_A & ~0b010)
    t_lock = await case_lock(b)
    if t_lock is None:
        return
    b.epsilon = 5e-3
    for _ in range(int(4 * b.window_time() * 1e9 / POLL)):
        if level(b.dut.locked) == 0:
            break
        await Timer(POLL, "ns")
    b.epsilon = 0.0
    if await b.wait_locked(now(), LOCK_WINDOWS + 3) is None:
        return
    status = await b.status()
    b.check(status & ST_LOL and status & ST_LOCKED, f"STATUS {status:#04x} locked again after a loss")
    await b.spi(STATUS, 0x00)
    status = await b.status()
    b.check(status & ST_LOL, f"loss of lock cleared by a write of 0, STATUS {status:#04x}")
    await b.spi(STATUS, ST_LOL)
    await Timer(200, "ns")
    status = await b.status()
    b.check(not status & ST_LOL and status & ST_LOCKED, f"STATUS {status:#04x} after clearing loss of lock")
    await Timer(int(2 * b.window_time() * 1e9), "ns")
    status = await b.status()
    b.check(not status & ST_LOL, f"loss of lock back without a slip, STATUS {status:#04x}")


async def case_switch_to_stopped(b):
    """ref_b chosen while it is stopped: the watchdog must fire once the old
    enable is off, and ref_a chosen again locks."""
    dut = b.dut
    await b.begin(run_b=False)
    if await case_lock(b) is None:
        return
    t_write = now()
    await b.spi(CTRL, CTRL_B)
    fb_period = 32 / b.table.freq(level(dut.bank), b.table.vmid)
    await Timer(int((PARAMS["WATCHDOG"] + 8) * fb_period * 1e12), "ps")
    b.check(level(dut.hold) == 1 and level(dut.en_cp) == 0, "loop not held with the chosen reference stopped")
    b.check(level(dut.locked) == 0, "locked with the chosen reference stopped")
    b.check(level(dut.en_vco) == 1 and level(dut.en_bias) == 1, "bias or VCO switched off")
    status = await b.status()
    b.check(status & ST_REF_LOST, f"ref_lost not flagged after a switch to a stopped reference, STATUS {status:#04x}")
    t_back = now()
    await b.spi(CTRL, CTRL_A)
    if await case_lock(b, "a", after=t_back) is None:
        return
    status = await b.status()
    b.check(status & ST_REF_LOST and status & ST_LOCKED, f"STATUS {status:#04x} back on ref_a")
    b.notes.append(f"ref_lost after the switch to the stopped ref_b; locked again on ref_a")


async def case_pump_gain(b):
    """The override puts the loop two codes or more off the target, and the
    pump code sets how it pulls in: the default pump holds the cycle count,
    a weak one slips cycles and the lock detector must see it."""
    dut = b.dut
    pump = b.case.options["pump"]
    target = 32 * b.case.f_ref_a
    code = pull_in_code(b.table, target)
    await b.begin()
    await Timer(50, "ns")
    await b.spi(BANK, OVERRIDE | code)
    await b.spi(PUMP, pump)
    t_close = await b.wait_entry(CLOSE, 0.0, 20)
    if t_close is None:
        return
    b.check(level(dut.bank) == code and level(dut.icp) == pump, "override or pump code not applied")
    await Timer(int((LOCK_WINDOWS + 3) * b.window_time() * 1e9), "ns")
    status = await b.status()
    rise = rises(b.locked, t_close)
    windows = (rise[0] - t_close) / b.window_time() if rise else None
    b.check([run[0] for run in b.model.runs if run is not None] == [pump],
            f"the loop closed with pump codes {[run[0] for run in b.model.runs if run]}, expected {pump} alone")
    slipped = [run[2] for run in b.model.runs if run is not None]
    df0 = b.table.freq(code, b.table.vmid) - target
    b.notes.append(f"pump code {pump} on code {code}, {df0 / 1e6:+.0f} MHz from the target at vmid: "
                   f"model's transients gained {slipped} fb cycles; locked "
                   f"{'never' if windows is None else f'{windows:.2f} windows'} after CLOSE, STATUS {status:#04x}")
    if b.case.options["slips"]:
        b.check(slipped and abs(slipped[0]) >= 2, f"the model's loop did not slip with pump code {pump}")
        b.check(status & ST_LOL, f"loss of lock not flagged after a slip of {slipped} cycles")
        b.check(windows is None or windows >= LOCK_WINDOWS + 0.9,
                f"locked {windows} windows after CLOSE through a slip of {slipped} cycles")
    else:
        b.check(slipped and slipped[0] in (-1, 0, 1), f"the model's loop slipped {slipped} with pump code {pump}")
        b.check(not status & ST_LOL, f"loss of lock flagged with pump code {pump}, STATUS {status:#04x}")
        b.check(windows is not None and abs(windows - LOCK_WINDOWS) < 0.1,
                f"locked {windows} windows after CLOSE, expected {LOCK_WINDOWS}")


RUNNERS = {
    "search": case_search,
    "no_bracket": case_no_bracket,
    "lock": case_lock_only,
    "fb_off": case_fb_off,
    "jitter": case_jitter,
    "ref_missing": case_ref_missing,
    "ref_stop_locked": case_ref_stop_locked,
    "ref_stop_search": case_ref_stop_search,
    "switch": case_switch,
    "override": case_override,
    "pump": case_pump,
    "reset_search": case_reset_search,
    "slip": case_slip,
    "override_in_close": case_override_in_close,
    "restart": case_restart_locked,
    "lol_clear": case_clear_loss_of_lock,
    "switch_stopped": case_switch_to_stopped,
    "pump_gain": case_pump_gain,
}

LIMITS_US = {"search": 30, "no_bracket": 120, "lock": 60, "fb_off": 80, "jitter": 90, "ref_missing": 70,
             "ref_stop_locked": 120, "ref_stop_search": 80, "switch": 110, "override": 120, "pump": 80,
             "reset_search": 80, "slip": 150, "override_in_close": 60, "restart": 120, "lol_clear": 200,
             "switch_stopped": 130, "pump_gain": 80}


def make_test(case):
    async def run(dut):
        bench = Bench(dut, case)
        await RUNNERS[case.kind](bench)
        bench.done()
    run.__name__ = run.__qualname__ = case.name
    return cocotb.test(run, name=case.name, timeout_time=LIMITS_US[case.kind], timeout_unit="us")


for _case in cases():
    globals()[f"test_{_case.name}"] = make_test(_case)
