"""Time-domain model of the rectifier: coil, bridge and the delay-locked turn-off, from block-bench figures."""

import bisect
import math

import numpy as np

from gelpatch.measure import CARRIER_HZ, PERIOD, lock_cycle

OMEGA = 2 * math.pi * CARRIER_HZ

# receive coil, series tuned (Q of 30) and the output
R_COIL = 2.0
L_COIL = 1.408e-6
C_SERIES = 391e-12
C_OUT = 1e-6 + 200e-12

CODE_TOP = 127
WINDOW_PERIODS = 32


class ModelError(Exception):
    """The block-bench figures cannot make a model."""


# Tables

class Curve:
    """Piecewise-linear y(x), extended along its end segments."""

    def __init__(self, xs, ys):
        if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
            raise ModelError("a curve needs two or more points in rising order")
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]

    def __call__(self, x):
        return self.slope(x)[0]

    def slope(self, x):
        """(y, dy/dx) at x."""
        xs, ys = self.xs, self.ys
        index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
        gradient = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
        return ys[index] + gradient * (x - xs[index]), gradient


class Surface:
    """Bilinear z(x, y) on a grid, z[i][j] at (xs[i], ys[j]), extended along its edges."""

    def __init__(self, xs, ys, zs):
        if len(zs) != len(xs) or any(len(row) != len(ys) for row in zs):
            raise ModelError("a surface needs a value at every grid point")
        for axis in (xs, ys):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ModelError("a surface's axes need two or more points in rising order")
        self.xs = [float(x) for x in xs]
        self.ys = [float(y) for y in ys]
        self.zs = [[float(z) for z in row] for row in zs]

    def __call__(self, x, y):
        """(z, dz/dx, dz/dy) at (x, y)."""
        i = min(max(bisect.bisect_right(self.xs, x) - 1, 0), len(self.xs) - 2)
        j = min(max(bisect.bisect_right(self.ys, y) - 1, 0), len(self.ys) - 2)
        x0, x1, y0, y1 = self.xs[i], self.xs[i + 1], self.ys[j], self.ys[j + 1]
        u = (x - x0) / (x1 - x0)
        w = (y - y0) / (y1 - y0)
        z00, z01, z10, z11 = self.zs[i][j], self.zs[i][j + 1], self.zs[i + 1][j], self.zs[i + 1][j + 1]
        z = (1 - u) * (1 - w) * z00 + (1 - u) * w * z01 + u * (1 - w) * z10 + u * w * z11
        dzdx = ((1 - w) * (z10 - z00) + w * (z11 - z01)) / (x1 - x0)
        dzdy = ((1 - u) * (z01 - z00) + u * (z11 - z10)) / (y1 - y0)
        return z, dzdx, dzdy


def row_at(surface, x):
    """The curve z(y) of a surface at one x, interpolated between its rows."""
    return Curve(surface.ys, [surface(x, y)[0] for y in surface.ys])


# Block-bench figures

def need(figures, name):
    try:
        value = figures[name]
    except KeyError as error:
        raise ModelError(f"no figure {name}") from error
    values = value if isinstance(value, list) else [value]
    flat = [item for entry in values for item in (entry if isinstance(entry, list) else [entry])]
    if not flat or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in flat):
        raise ModelError(f"figure {name} is not a finite number or table")
    return value


class Blocks:
    """What the model takes from the block benches, for one range at one drive level (the output voltage)."""

    def __init__(self, power, timing, full, vdrv, vdd):
        grade = "full" if full else "light"
        self.full = full
        self.vdd = vdd
        self.vdrv = vdrv

        # switch: on at the gate drive of vdrv, off with the body diode
        on = Surface(need(power, "nmos_vgs"), need(power, "nmos_vds"), need(power, f"nmos_{grade}"))
        self.switch_on = row_at(on, vdrv)
        self.switch_off = Curve(need(power, "nmos_off_vds"), need(power, "nmos_off"))

        # high side, by source-gate and source-drain voltage
        self.pmos = Surface(need(power, "pmos_vsg"), need(power, "pmos_vsd"), need(power, "pmos"))

        # AC nodes and control supply at this output voltage
        self.c_self = Curve(need(power, "cap_vr"), need(power, "c_self"))(vdrv)
        self.c_couple = Curve(need(power, "cap_vr"), need(power, "c_couple"))(vdrv)
        supply = need(power, "ctl_vr")
        self.i_vctl = Curve(supply, need(power, f"i_vctl_{grade}"))(vdrv)
        self.q_drv = Curve(supply, need(power, f"q_drv_{grade}"))(vdrv)
        q_vdd18 = Curve(supply, need(power, f"q_vdd18_{grade}"))(vdrv)
        self.i_vdd18 = need(timing, "i_vdd18_line") + q_vdd18 / PERIOD

        # comparator
        self.offset = need(timing, f"offset_{grade}")
        self.t_cmp_fall = need(timing, f"t_cmp_fall_{grade}")
        self.t_cmp_rise = need(timing, f"t_cmp_rise_{grade}")
        self.t_replica = need(timing, f"t_replica_{grade}")

        # switch timing at this drive
        drive = need(timing, "drv_vr")
        self.t_qual = need(timing, f"t_qual_{grade}")
        self.t_on = Curve(drive, need(timing, f"t_on_{grade}"))(vdrv)
        self.t_off = Curve(drive, need(timing, f"t_off_{grade}"))(vdrv)
        self.t_done = Curve(drive, need(timing, f"t_done_{grade}"))(vdrv)

        # delay line
        self.t_arm = need(timing, "t_arm")
        self.t_latch = {True: need(timing, "t_latch_rise"), False: need(timing, "t_latch_fall")}
        codes = need(timing, "dline_codes")
        self.delay = {True: Curve(codes, need(timing, "d_rise")), False: Curve(codes, need(timing, "d_fall"))}

        if self.c_self <= 0 or self.c_couple < 0 or self.c_couple >= self.c_self:
            raise ModelError("the AC-node capacitances are not physical")
        if min(self.t_qual, self.t_on - self.t_qual, self.t_off, self.t_done, self.t_arm) < 0:
            raise ModelError("a switch or line delay is negative")

    def line_delay(self, code, rising):
        return self.delay[rising](code)

    def gate_current(self):
        """Mean current that the two drivers draw from the output."""
        return 2 * self.q_drv / PERIOD


# The logic

class Logic:
    """The delay-code search and tracking of the logic, register by register, at the circuit's clock edges."""

    START_PERIODS = 8
    SEARCH_AT = 17
    HOLD_CODE = 48
    REST_BACK = 16
    AGREE = 4
    REPEAT = 8

    def __init__(self, full=True):
        self.full = full
        self.clear = {1: False, 2: False}
        self.mark = {1: False, 2: False}
        self.late = {1: False, 2: False}
        self.held1 = False
        self.full_meta = self.full_sync = self.full_seen = False
        self.wait_count = 0
        self.searching = self.catching = self.changed = False
        self.slot = 0
        self.trial_bit = 0
        self.result = 0
        self.heading_known = self.heading_up = self.last_up = False
        self.run = 0
        self.run_late = False
        self.locked = False
        self.code = 0

    def gated(self, side):
        return self.clear[side] != self.mark[side]

    def gate_on(self, side):
        """The falling edge of off: the switch's gate turned on."""
        self.mark[side] = not self.clear[side]

    def strobe(self, side, below):
        self.late[side] = self.gated(side) and not below

    def td_fall(self):
        self.clear[2] = self.mark[2]

    def td_rise(self):
        late = self.late[1] or self.late[2]
        trial_late = self.held1 or late
        kept = self.result if trial_late else self.result | self.trial_bit
        rest = kept - self.REST_BACK if kept > self.REST_BACK else 0
        restart = self.full_sync != self.full_seen
        run_next = 1 if (self.run == 0 or late != self.run_late) else self.run + 1
        needed = self.REPEAT if late != self.last_up else self.AGREE
        against = self.heading_known and late == self.heading_up
        step_down = late and self.code != 0
        step_up = not late and self.code != CODE_TOP
        changed = self.changed

        self.clear[1] = self.mark[1]
        self.held1 = self.late[1]
        self.full_meta, self.full_sync, self.full_seen = self.full, self.full_meta, self.full_sync
        self.changed = False

        if restart and self.wait_count >= self.START_PERIODS:
            self.wait_count = self.START_PERIODS
            self.searching = self.catching = self.locked = False
            self.code = self.HOLD_CODE
        elif self.wait_count != self.SEARCH_AT:
            if self.wait_count == self.START_PERIODS - 1:
                self.code = self.HOLD_CODE
            if self.wait_count == self.SEARCH_AT - 1:
                self.searching = True
                self.slot = 0
                self.trial_bit = 64
                self.result = 0
            self.wait_count += 1
        elif self.searching:
            slot = self.slot
            self.slot = 0 if slot == 2 else slot + 1
            if slot == 0:
                self.code = self.result | self.trial_bit
            if slot == 2:
                last = self.trial_bit & 1
                self.result = kept
                self.trial_bit >>= 1
                if last:
                    self.code = kept
                    self.changed = True
                    self.searching = False
                    self.catching = True
                    self.heading_known = False
                    self.run = 0
                    self.locked = True
                else:
                    self.code = rest
        elif not changed:
            if self.catching:
                self.heading_known = True
                self.heading_up = not late
                if against:
                    self.catching = False
                    self.last_up = False
                    self.run = 0
                    if step_down:
                        self.code -= 1
                        self.changed = True
                elif step_down:
                    self.code -= 1
                    self.changed = True
                elif step_up:
                    self.code += 1
                    self.changed = True
            else:
                self.run_late = late
                self.run = 0 if run_next == needed else run_next
                if run_next == needed and (step_down or step_up):
                    self.code += -1 if step_down else 1
                    self.changed = True
                    self.last_up = not late


class HeldCode:
    """A code held from outside, in place of the logic, or a fixed delay in place of the line."""

    def __init__(self, code, delay=None):
        self.code = code
        self.delay = delay
        self.locked = True

    def gate_on(self, side):
        pass

    def strobe(self, side, below):
        pass

    def td_rise(self):
        pass

    def td_fall(self):
        pass


# The circuit

class Side:
    """Comparator, switch and sampler state of one AC node."""

    def __init__(self):
        self.below = False
        self.below_since = -1.0
        self.gate = False
        self.latch = False
        self.armed = False


class Run:
    """What one run of the model records, period by period."""

    def __init__(self):
        self.codes = []
        self.locked = []
        self.energy_ac = 0.0
        self.energy_vdd18 = 0.0
        self.charge_forward = 0.0
        self.charge_reverse = 0.0
        self.charge_pin = 0.0
        self.energy_out = 0.0
        self.span = 0.0
        self.turn_offs = {1: [], 2: []}
        self.zeros = {1: [], 2: []}


class Rectifier:
    """Coil, AC nodes, bridge devices, comparators, switches, delay line and logic, stepped in time.

    The coil and the two AC nodes are solved together by second-order backward differences (Gear), with
    Newton's method on the node voltages. Comparator, switch, latch and line delays act as events placed on the
    time axis, and the logic acts at the edges of td and the strobes as the circuit clocks it.
    """

    def __init__(self, blocks, vpk, rload, vout, controller, step=0.05e-9, coil=None, free_output=False):
        self.blocks = blocks
        self.vpk = vpk
        self.rload = rload
        self.vout = vout
        self.controller = controller
        self.step = step
        self.free_output = free_output
        self.time = 0.0
        current, charge = coil if coil is not None else (0.0, 0.0)
        self.state = [current, charge, vout, vout]
        self.history = None
        self.sides = {1: Side(), 2: Side()}
        self.t = False
        self.td = False
        self.events = []
        self.pending = {1: None, 2: None}
        self.trace = None

    # devices

    def node_current(self, side, v_node, v_other):
        """Current out of an AC node into its PMOS side and its switch, and its slopes."""
        blocks = self.blocks
        z, d_vsg, d_vsd = blocks.pmos(self.vout - v_other, self.vout - v_node)
        switch = blocks.switch_on if self.sides[side].gate else blocks.switch_off
        i_switch, g_switch = switch.slope(v_node)
        return z + i_switch, -d_vsd + g_switch, -d_vsg, z

    def solve(self, time, h, history):
        """Node voltages and coil state at time, from the Gear history (x_new - history = h f(x_new))."""
        blocks = self.blocks
        i_hist, q_hist, v1_hist, v2_hist = history
        emf = self.vpk * math.sin(OMEGA * time)
        coil_gain = 1 / (L_COIL / h + R_COIL + h / C_SERIES)
        coil_base = coil_gain * (L_COIL * i_hist / h - q_hist / C_SERIES + emf)
        cs = blocks.c_self / h
        cc = blocks.c_couple / h
        v1, v2 = self.state[2], self.state[3]
        for _ in range(40):
            current = coil_base + coil_gain * (v2 - v1)
            i1, g11, g12, p1 = self.node_current(1, v1, v2)
            i2, g22, g21, p2 = self.node_current(2, v2, v1)
            f1 = cs * (v1 - v1_hist) - cc * (v2 - v2_hist) - current + i1
            f2 = cs * (v2 - v2_hist) - cc * (v1 - v1_hist) + current + i2
            a11 = cs + coil_gain + g11
            a12 = -cc - coil_gain + g12
            a21 = -cc - coil_gain + g21
            a22 = cs + coil_gain + g22
            det = a11 * a22 - a12 * a21
            dv1 = (f1 * a22 - f2 * a12) / det
            dv2 = (a11 * f2 - a21 * f1) / det
            # a diode's slope changes by decades between table points, so a Newton step is limited
            limit = max(abs(dv1), abs(dv2))
            if limit > 0.5:
                dv1, dv2 = 0.5 * dv1 / limit, 0.5 * dv2 / limit
            v1 -= dv1
            v2 -= dv2
            if limit < 1e-7:
                break
        else:
            raise ModelError(f"the AC nodes do not converge at {time * 1e9:.2f} ns")
        current = coil_base + coil_gain * (v2 - v1)
        charge = q_hist + h * current
        _, _, _, p1 = self.node_current(1, v1, v2)
        _, _, _, p2 = self.node_current(2, v2, v1)
        return [current, charge, v1, v2], p1 + p2

    # events

    def at(self, time, action, *arguments):
        self.events.append((time, action, arguments))

    def fire(self, until):
        """Carry out, in time order, every event due by until."""
        while self.events:
            index = min(range(len(self.events)), key=lambda k: self.events[k][0])
            time, action, arguments = self.events[index]
            if time > until:
                return
            del self.events[index]
            action(time, *arguments)

    def comparator(self, time, side, below):
        self.pending[side] = None
        state = self.sides[side]
        if state.below == below:
            return
        state.below = below
        blocks = self.blocks
        if below:
            state.below_since = time
            self.at(time + blocks.t_qual, self.qualified, side, time)
            self.at(time + blocks.t_arm, self.armed, side, time)
        else:
            # above rising: sets T for side 1 and clears it for side 2, once armed
            if state.armed:
                state.armed = False
                self.at(time + blocks.t_latch[side == 1], self.set_t, side == 1)

    def armed(self, time, side, since):
        state = self.sides[side]
        if state.below and state.below_since == since and self.t == (side == 2):
            state.armed = True

    def qualified(self, time, side, since):
        state = self.sides[side]
        if state.below and state.below_since == since:
            self.try_set(time, side)

    def window(self, side):
        return (self.td and not self.t) if side == 1 else (self.t and not self.td)

    def try_set(self, time, side):
        state = self.sides[side]
        other = self.sides[3 - side]
        qualified = state.below and time - state.below_since >= self.blocks.t_qual - 1e-15
        if qualified and self.window(side) and not other.gate and not state.latch:
            state.latch = True
            self.at(time + self.blocks.t_on - self.blocks.t_qual, self.gate_rise, side)

    def gate_rise(self, time, side):
        state = self.sides[side]
        if state.latch and not state.gate:
            state.gate = True
            self.controller.gate_on(side)

    def window_changed(self, time, before):
        blocks = self.blocks
        for side in (1, 2):
            now = self.window(side)
            if before[side] and not now:
                state = self.sides[side]
                state.latch = False
                if state.gate:
                    self.at(time + blocks.t_off, self.gate_fall, side)
                else:
                    # a window that closed with no turn-on still strobes, after the wait alone
                    self.at(time + blocks.t_done + blocks.t_replica, self.strobe, side)
            elif now and not before[side]:
                self.try_set(time, side)

    def gate_fall(self, time, side):
        state = self.sides[side]
        if state.gate:
            state.gate = False
            if self.recording:
                self.run.turn_offs[side].append(time)
            self.at(time + self.blocks.t_done + self.blocks.t_replica, self.strobe, side)
            other = 3 - side
            if self.sides[other].below:
                self.try_set(time, other)

    def strobe(self, time, side):
        self.controller.strobe(side, self.sides[side].below)

    def set_t(self, time, level):
        if self.t == level:
            return
        before = {side: self.window(side) for side in (1, 2)}
        self.t = level
        self.window_changed(time, before)
        delay = getattr(self.controller, "delay", None)
        if delay is None:
            delay = self.blocks.line_delay(self.controller.code, level)
        self.at(time + delay, self.set_td, level)

    def set_td(self, time, level):
        if self.td == level:
            return
        before = {side: self.window(side) for side in (1, 2)}
        self.td = level
        if level:
            self.controller.td_rise()
        else:
            self.controller.td_fall()
        self.window_changed(time, before)

    # stepping

    def crossings(self, time, h, old, new):
        """Comparator events for the node voltages' passes through the threshold within a step.

        The comparator is an inertial delay: a pass that is undone before the comparator has answered it is
        never seen. The drain lifts past ground for a fraction of a nanosecond when a switch turns on, and a
        pure delay would pass that on as a turn-off.
        """
        threshold = self.blocks.offset
        for side, index in ((1, 2), (2, 3)):
            was, now = old[index] - threshold, new[index] - threshold
            if (was < 0) != (now < 0):
                pending = self.pending[side]
                if pending is not None:
                    self.events.remove(pending)
                    self.pending[side] = None
                    continue
                crossed = time - h + h * was / (was - now)
                below = now < 0
                delay = self.blocks.t_cmp_fall if below else self.blocks.t_cmp_rise
                self.pending[side] = (crossed + delay, self.comparator, (side, below))
                self.events.append(self.pending[side])

    def advance(self, periods, record):
        """Step on by a whole number of periods; record figures of the whole interval if record."""
        self.recording = record
        self.run = run = Run() if record else getattr(self, "run", Run())
        blocks = self.blocks
        h = self.step
        steps = round(periods * PERIOD / h)
        next_period = self.time + PERIOD
        for _ in range(steps):
            time = self.time + h
            self.fire(time)
            if self.history is None:
                history, h_gear = self.state, h
            else:
                history = [(4 * x - y) / 3 for x, y in zip(self.state, self.history)]
                h_gear = 2 * h / 3
            new, pin = self.solve(time, h_gear, history)
            self.crossings(time, h, self.state, new)
            if record:
                emf_power = (new[2] - new[3]) * new[0]
                run.energy_ac += h * emf_power
                run.charge_forward += h * max(pin, 0.0)
                run.charge_reverse += h * max(-pin, 0.0)
                run.charge_pin += h * pin
                run.span += h
                if (self.state[0] > 0) != (new[0] > 0):
                    zero = time - h + h * self.state[0] / (self.state[0] - new[0])
                    # side 1 conducts while the coil current is negative, so a rising zero ends it
                    run.zeros[1 if new[0] > 0 else 2].append(zero)
            if self.free_output:
                demand = self.vout / self.rload + blocks.i_vctl + blocks.gate_current()
                self.vout += h * (pin - demand) / C_OUT
            self.history, self.state = self.state, new
            self.time = time
            if self.trace is not None:
                self.trace.append((time, new[0], new[2], new[3], pin, self.sides[1].gate, self.sides[2].gate,
                                   self.t, self.td, self.sides[1].below, self.sides[2].below, self.controller.code))
            if time >= next_period - h / 2:
                next_period += PERIOD
                run.codes.append(self.controller.code)
                run.locked.append(self.controller.locked)
        if record:
            run.energy_vdd18 = run.span * blocks.vdd * blocks.i_vdd18
            run.energy_out = run.span * self.vout * (run.charge_pin / run.span - blocks.i_vctl - blocks.gate_current())
        return run


# Figures

def turn_off_offsets(run):
    """Turn-off minus the current zero that ends each conduction, for both sides."""
    offsets = []
    for side in (1, 2):
        zeros = run.zeros[side]
        for off in run.turn_offs[side]:
            later = [zero for zero in zeros if zero > off - PERIOD / 4]
            if later:
                offsets.append(off - later[0])
    return offsets


def efficiency(run):
    if run.energy_ac + run.energy_vdd18 <= 0 or run.charge_forward <= 0:
        raise ModelError("no power reaches the output")
    return 100 * run.energy_out / (run.energy_ac + run.energy_vdd18)


def steady_coil(vpk, vout):
    """A start for the coil near its steady state: the bridge seen as a square wave of vout in phase."""
    amplitude = max(vpk - 4 * vout / math.pi, 0.0) / R_COIL
    return 0.0, -amplitude / OMEGA


class Operating:
    """Balance of the output at one code, with its figures.

    Where the output's current jumps between two levels at one voltage, the output hops between them and its
    capacitor takes the average: shares gives each level's share of the time, and the figures are weighted so.
    """

    def __init__(self, vout, runs, coil, shares=(1.0,), levels=1):
        self.vout = vout
        self.coil = coil
        self.levels = levels
        self.shares = list(shares)
        total = Run()
        for share, run in zip(shares, runs):
            for name in ("energy_ac", "energy_vdd18", "charge_forward", "charge_reverse", "charge_pin", "energy_out",
                         "span"):
                setattr(total, name, getattr(total, name) + share * getattr(run, name))
        self.run = total
        self.eff_pct = efficiency(total)
        self.reverse_pct = 100 * total.charge_reverse / total.charge_forward
        offsets = [offset for run in runs for offset in turn_off_offsets(run)]
        self.toff_early_ns = 1e9 * min(offsets) if offsets else math.nan
        self.toff_late_ns = 1e9 * max(offsets) if offsets else math.nan


def net_current(blocks, vpk, rload, vout, controller, coil, warm, measured, step):
    """Mean current into the output's capacitors at a fixed output voltage, after warm periods."""
    circuit = Rectifier(blocks, vpk, rload, vout, controller, step=step, coil=coil)
    circuit.advance(warm, record=False)
    run = circuit.advance(measured, record=True)
    demand = vout / rload + blocks.i_vctl + blocks.gate_current()
    return run.charge_pin / run.span - demand, run, circuit


def balance(power, timing, vpk, rload, full, code, vdd, vout=None, step=0.05e-9, warm=10, measured=4,
            tolerance=2e-4, delay=None):
    """The output voltage at which the rectifier, at a held code, delivers exactly the load, and its figures.

    The drive of the switches (vdrv) and the control supply sit on the output, so the blocks are taken at each
    trial voltage. The coil restarts from the same state at every trial, at the phase where the bench starts it.
    """
    vout = vout if vout is not None else 0.9 * vpk - 0.5

    def trial(voltage):
        blocks = Blocks(power, timing, full, voltage, vdd)
        return net_current(blocks, vpk, rload, voltage, HeldCode(code, delay), steady_coil(vpk, voltage), warm,
                           measured, step)

    low, high = vout - 0.15, vout + 0.15
    at_low, at_high = trial(low), trial(high)
    for _ in range(8):
        if at_low[0] > 0 and at_high[0] < 0:
            break
        if at_low[0] <= 0:
            low -= 0.3
            at_low = trial(low)
        if at_high[0] >= 0:
            high += 0.3
            at_high = trial(high)
    else:
        raise ModelError("no output voltage balances the load")

    # secant steps kept inside the bracket
    for _ in range(12):
        guess = high - at_high[0] * (high - low) / (at_high[0] - at_low[0])
        guess = min(max(guess, low + 0.05 * (high - low)), high - 0.05 * (high - low))
        at_guess = trial(guess)
        if abs(at_guess[0]) * rload < tolerance:
            return Operating(guess, [at_guess[1]], coil_at_phase_zero(at_guess[2]))
        if at_guess[0] > 0:
            low, at_low = guess, at_guess
        else:
            high, at_high = guess, at_guess
        if high - low < tolerance:
            break

    # The bracket closed on a jump: the output hops between the two levels, so their figures are weighted by
    # the share of time that makes the mean current the load's. A step smaller than 2% of the load is the
    # scatter of the trials, and counts as one level.
    share = -at_high[0] / (at_low[0] - at_high[0])
    dominant = at_low if share >= 0.5 else at_high
    jump = min(abs(at_low[0]), abs(at_high[0])) > 0.02 * low / rload
    return Operating((low + high) / 2, [at_low[1], at_high[1]], coil_at_phase_zero(dominant[2]),
                     shares=(share, 1 - share), levels=2 if jump else 1)


def coil_at_phase_zero(circuit):
    """Coil current and series-capacitor charge at the end of a whole period (the EMF's phase zero)."""
    return circuit.state[0], circuit.state[1]


def lock(power, timing, vpk, rload, full, vout, vdd, periods=96, step=0.05e-9):
    """A closed-loop run from reset, as the whole-circuit benches start it: codes a period and the lock."""
    blocks = Blocks(power, timing, full, vout, vdd)
    logic = Logic(full)
    circuit = Rectifier(blocks, vpk, rload, vout, logic, step=step, coil=steady_coil(vpk, vout))
    run = circuit.advance(periods, record=True)
    codes = run.codes
    window = codes[-WINDOW_PERIODS:]
    held = max(set(window), key=window.count)
    return {
        "codes": codes,
        "lock_cycles": lock_cycle(np.asarray(codes)),
        "dither_steps": max(window) - min(window),
        "code": held,
        "locked": all(run.locked[-WINDOW_PERIODS:]),
        "run": run,
    }
