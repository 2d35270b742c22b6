"""Runs the stand-in lane around the logic in cocotb and keeps the cases' checks."""

import functools
import json
import os
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches.logic import checks
from benches.logic.harness import MEASURED
from benches.logic.lane import COMPARATORS, SLICES, WORD, Lane, Outputs
from model import figures as block_figures

# Status of the sequencer (step in the low nibble, result in the high one)
STEPS = {1: "comparator trim", 2: "detector trim", 3: "CTLE offset", 4: "quadrature",
         5: "presets", 6: "PRBS7 check", 7: "trained"}
RESULTS = {0: "running", 1: "passed", 2: "time-out", 3: "calibration failure", 4: "partner time-out",
           5: "check failed", 6: "duty out of range", 7: "toggles out of step"}

# Register map
CONTROL, STATUS, TAPS, OFFSETS, QUADRATURE = 0x00, 0x01, 0x02, 0x03, 0x04
CHECK_BITS, CHECK_ERRORS, TRAIN_TIME, ACTIVE_TAPS, TRIM_BASE = 0x05, 0x06, 0x07, 0x08, 0x20
DUTY, DET_TRIMS = 0x09, 0x0A

TRAINING_LIMIT_US = 200.0

# Fields of the harness's lane_ports vector, bit 0 first
LANE_PORTS = (("hold", 1), ("cal", 28), ("trim", 168), ("detcal", 1), ("det_fast", 1), ("det_trim", 18),
              ("ctle_offset", 6), ("boost", 1), ("fine_i", 6), ("fine_q", 6), ("coarse_i", 8), ("coarse_q", 8),
              ("partner_idle_req", 1), ("partner_prbs_req", 1), ("duty_i", 6), ("duty_q", 6), ("detclr", 1),
              ("chop", 1), ("status", 8), ("decisions_valid", 1), ("decisions", 16))
WORD_NS = 2.0


def figures_path(corner):
    """A corner's figures from the folder in LOGIC_FIGURES_DIR, by default the measured ones."""
    return Path(os.environ.get("LOGIC_FIGURES_DIR") or MEASURED) / f"{corner}.json"


class Decided(Exception):
    """Raised into a case's waits once a check has failed, so that the case ends there."""

    def __init__(self, bench):
        super().__init__(bench.name)
        self.bench = bench


def ends_when_decided(case):
    """Ends a case at the first wait after a failed check instead of running it out to its time-outs."""
    @functools.wraps(case)
    async def run(dut, **parameters):
        try:
            await case(dut, **parameters)
        except Decided as decided:
            await decided.bench.stop()
            decided.bench.finish()
    return run


def worst_steps(residual_mv, steps_mv):
    """The largest comparator residual in trim steps."""
    return max(abs(residual_mv[k][j]) / steps_mv[k][j] for k in range(SLICES) for j in range(COMPARATORS))


def cells(thermometer):
    if thermometer & (thermometer + 1):
        raise ValueError(f"coarse word {thermometer:08b} is not a thermometer code")
    return bin(thermometer).count("1")


class Bench:
    def __init__(self, dut, name, ends_early=False, trace=None):
        self.dut, self.name = dut, name
        self.trace = open(trace, "w") if trace else None
        self.traced = None
        self.ends_early = ends_early
        self.decided = False
        self.checks = []
        self.lane = None
        self.unknown = 0
        self.status_log = []
        self.ports = []
        self.compared_from = 0
        self.requests = {"idle": 0, "prbs": 0}
        self.reset_ns = 0.0
        self.driver = None
        self.outputs_now = Outputs()
        self.trim_word, self.trims = None, None

    # Checks
    def check(self, what, passed, detail=""):
        self.checks.append({"case": self.name, "check": what, "passed": bool(passed), "detail": str(detail)})
        self.dut._log.info("%s: %s %s", "pass" if passed else "MISS", what, detail)
        if not passed and self.ends_early:
            self.decided = True

    def finish(self):
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as stream:
                for entry in self.checks:
                    stream.write(json.dumps(entry) + "\n")
        missed = [entry["check"] for entry in self.checks if not entry["passed"]]
        assert self.checks, "no check was made"
        assert not missed, f"missed: {missed}"

    # Lane outputs as the stand-in sees them
    def read(self, signal):
        value = signal.value
        try:
            return int(value)
        except ValueError:
            self.unknown += 1
            raise ValueError(f"{signal._name} is unknown: {value}") from None

    def fields(self):
        """The lane_ports vector of the harness split into its fields, from one read."""
        value = self.read(self.dut.lane_ports)
        fields = {}
        for name, width in LANE_PORTS:
            fields[name] = value & (1 << width) - 1
            value >>= width
        return fields

    def outputs(self, fields=None):
        fields = fields or self.fields()
        trim = fields["trim"]
        if trim != self.trim_word:
            self.trim_word = trim
            self.trims = tuple(tuple(block_figures.signed_code(trim >> (6 * (COMPARATORS * k + j)) & 63)
                                     for j in range(COMPARATORS)) for k in range(SLICES))
        det_trims = [block_figures.signed_code(fields["det_trim"] >> 6 * number & 63) for number in range(3)]
        return Outputs(hold=bool(fields["hold"]), cal=fields["cal"], trims=self.trims, detcal=bool(fields["detcal"]),
                       det_fast=bool(fields["det_fast"]), det_trim=det_trims[0], det_trim_i=det_trims[1],
                       det_trim_q=det_trims[2], detclr=bool(fields["detclr"]), chop=bool(fields["chop"]),
                       ctle_word=fields["ctle_offset"], boost="high" if fields["boost"] else "low", fine=fields["fine_i"],
                       coarse_i=cells(fields["coarse_i"]), coarse_q=cells(fields["coarse_q"]), duty_i=fields["duty_i"],
                       duty_q=fields["duty_q"], idle_req=bool(fields["partner_idle_req"]),
                       prbs_req=bool(fields["partner_prbs_req"]))

    async def drive(self):
        previous = None
        while True:
            await RisingEdge(self.dut.strobe)
            fields = self.fields()
            outputs = self.outputs(fields)
            if fields["fine_q"] != 63 - outputs.fine:
                self.check("Q buffer on 63 - F", False, f"F {outputs.fine}, Q {fields['fine_q']}")
            value, det = self.lane.word(outputs, get_sim_time("ns"))
            self.dut.comp_next.value = value
            self.dut.det.value = det
            self.dut.tog_late.value = self.lane.toggles_late

            status = fields["status"]
            if status != previous:
                self.status_log.append((get_sim_time("ns") - self.reset_ns, status))
                if previous == 1 and status == 2 and self.ends_early:
                    self.check_trim_end(outputs)
                previous = status

            # Ports and line of this word for the checks
            sent = None
            if self.lane.partner.sending == "prbs":
                sent = int(numpy.packbits(self.lane.stream[-WORD:] > 0, bitorder="little").view("<u2")[0])
            decided = fields["decisions"] if fields["decisions_valid"] else None
            self.ports.append(checks.Word(step=status & 15, hold=outputs.hold, cal=outputs.cal, sent=sent,
                                          decided=decided))
            self.requests["idle"] += outputs.idle_req
            self.requests["prbs"] += outputs.prbs_req
            self.outputs_now = outputs
            if self.trace:
                self.record(status, fields, outputs)

    def record(self, status, fields, outputs):
        """One line of the code trace whenever a traced code changes, time in ns from reset."""
        codes = (status, int(outputs.hold), outputs.cal, fields["trim"], fields["det_trim"], fields["ctle_offset"],
                 int(outputs.boost == "high"), outputs.fine, outputs.coarse_i, outputs.coarse_q)
        if codes != self.traced:
            self.traced = codes
            moment = get_sim_time("ns") - self.reset_ns
            self.trace.write(" ".join([f"{moment:.1f}"] + [f"{value:x}" for value in codes]) + "\n")

    async def start(self, figures, channel="long", skew_ps=0.0, partner=None, offsets_mv=None, mode=0,
                    duty_error_ps=None, toggle_offset_ps=None):
        """Reset the logic and start the stand-in lane."""
        self.figures = figures
        self.lane = Lane(figures, channel=channel, skew_ps=skew_ps, partner=partner, offsets_mv=offsets_mv,
                         duty_error_ps=duty_error_ps, toggle_offset_ps=toggle_offset_ps)
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(5, "ns")
        if self.driver is None:
            self.driver = cocotb.start_soon(self.drive())
        dut.rst_n.value = 1
        self.reset_ns = get_sim_time("ns")

        # The register block leaves reset a few word clocks after rst_n, so the mode
        # is written until it reads back
        for _ in range(8):
            await self.write(CONTROL, mode)
            if await self.read_register(CONTROL) & 1 == mode:
                break

    async def strobe(self):
        """The next word's strobe; raises Decided once a check of an early-ending case has failed."""
        await RisingEdge(self.dut.strobe)
        if self.decided:
            raise Decided(self)

    async def words(self, count):
        for _ in range(count):
            await self.strobe()

    def end_trace(self):
        if self.trace:
            self.trace.close()
            self.trace = None

    async def stop(self):
        self.driver.cancel()
        self.end_trace()
        self.dut.rst_n.value = 0
        await Timer(5, "ns")

    # Register port, driven on the falling word clock
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.word_clk)
        dut.reg_write.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.word_clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.word_clk)
        return self.read(dut.reg_rdata)

    # Waiting on the sequencer
    async def settle(self, limit_us, since_ns=None):
        """Wait until the sequencer stops running, at most limit_us from since_ns; returns the status."""
        since_ns = self.reset_ns if since_ns is None else since_ns
        while True:
            await self.strobe()
            status = self.read(self.dut.status)
            if status >> 4 != 0 and get_sim_time("ns") > since_ns + 20:
                return status
            if get_sim_time("ns") - since_ns > limit_us * 1000:
                return status

    def elapsed_us(self, since_ns=None):
        return (get_sim_time("ns") - (self.reset_ns if since_ns is None else since_ns)) / 1000

    @staticmethod
    def describe(status):
        return f"{STEPS.get(status & 15, status & 15)}, {RESULTS.get(status >> 4, status >> 4)}"

    # Trained codes against the figures
    async def codes(self):
        """Codes read back through the register port, as signed integers."""
        trims = []
        for k in range(SLICES):
            trims.append([block_figures.signed_code(await self.read_register(TRIM_BASE + COMPARATORS * k + j) & 63)
                          for j in range(COMPARATORS)])
        offsets = await self.read_register(OFFSETS)
        quadrature = await self.read_register(QUADRATURE)
        duty = await self.read_register(DUTY)
        det_trims = await self.read_register(DET_TRIMS)
        ports = self.outputs_now
        return {"ports": ports, "trims": trims, "ctle_word": offsets & 63, "det_trim": block_figures.signed_code(offsets >> 8 & 63),
                "det_trims": [block_figures.signed_code(det_trims >> shift & 63) for shift in (0, 8, 16)],
                "boost": "high" if offsets >> 16 & 1 else "low", "fine": quadrature & 63,
                "coarse_i": cells(quadrature >> 8 & 255), "coarse_q": cells(quadrature >> 16 & 255),
                "duty_i": duty & 63, "duty_q": duty >> 8 & 63,
                "check_bits": await self.read_register(CHECK_BITS),
                "check_errors": await self.read_register(CHECK_ERRORS),
                "train_words": await self.read_register(TRAIN_TIME),
                "active_taps": await self.read_register(ACTIVE_TAPS)}

    def residuals(self, codes):
        figures = self.figures
        comparators = [[self.lane.offsets_mv[k][j] + codes["trims"][k][j] * figures["comparator_trim_step_mv"][k][j]
                        for j in range(COMPARATORS)] for k in range(SLICES)]
        fine_trim, duty_i_trim, duty_q_trim = codes["det_trims"]
        outputs = Outputs(fine=codes["fine"], coarse_i=codes["coarse_i"], coarse_q=codes["coarse_q"],
                          duty_i=codes["duty_i"], duty_q=codes["duty_q"], det_trim=fine_trim, det_trim_i=duty_i_trim,
                          det_trim_q=duty_q_trim)
        return {"comparator_mv": comparators,
                "detector_mv": block_figures.detector_offset(figures, codes["det_trim"]),
                "detectors_mv": self.lane.detector_offsets_mv(outputs),
                "ctle_mv": block_figures.ctle_offset(figures, codes["boost"], codes["ctle_word"]),
                "spacing_ps": self.lane.spacing_error_ps(outputs),
                "duty_ps": self.lane.duty_spacing_ps(outputs)}

    def check_trim_end(self, outputs):
        """The trims at the ports as the comparator trim hands over to the detector trim, against the
        offsets of that moment. They stay until the next comparator trim, so a miss here decides the case."""
        worst = worst_steps(self.lane.comparator_offsets_mv(outputs.trims), self.figures["comparator_trim_step_mv"])
        self.check("every comparator within 1.5 trim steps as the comparator trim ends", worst <= 1.5,
                   f"worst {worst:.2f} steps")

    def check_hold_and_cal(self):
        passed, detail = checks.hold_and_cal(self.ports)
        self.check("HOLD and CAL at the logic's ports through the comparator trim", passed, detail)

    def check_decisions(self):
        """Decisions of the PRBS7 step since the last comparison against the bits the partner sent."""
        words = [checks.Word(word.step, word.hold, word.cal, word.sent, word.decided if word.step == 6 else None)
                 for word in self.ports[self.compared_from:]]
        self.compared_from = len(self.ports)
        passed, detail = checks.decisions_agree(words)
        self.check("PRBS7 decisions match the partner's bits", passed, detail)

    def check_codes(self, codes, boost):
        """The trims, the CTLE offset and quadrature that a good training leaves."""
        residual = self.residuals(codes)
        worst = worst_steps(residual["comparator_mv"], self.figures["comparator_trim_step_mv"])
        self.check("every comparator within 1.5 trim steps", worst <= 1.5, f"worst {worst:.2f} steps")
        step = self.figures["detector_comparator_trim_step_mv"]
        detectors = {pair: abs(offset) / step for pair, offset in residual["detectors_mv"].items()}
        self.check("every detector comparator within 1.5 trim steps", max(detectors.values()) <= 1.5,
                   ", ".join(f"{pair} {value:.2f}" for pair, value in detectors.items()) + " steps")
        self.check(f"CTLE offset at {boost} boost within 3 mV", abs(residual["ctle_mv"]) <= 3.0,
                   f"{residual['ctle_mv']:.2f} mV, word {codes['ctle_word']}")
        self.check("boost as the mode asks", codes["boost"] == boost, codes["boost"])
        self.check("I/Q spacing within 1.5 ps", abs(residual["spacing_ps"]) <= 1.5,
                   f"{residual['spacing_ps']:.2f} ps, F {codes['fine']}, cells {codes['coarse_i']}/{codes['coarse_q']}")
        duty = residual["duty_ps"]
        self.check("I-Ib and Q-Qb spacings within 1.5 ps", max(abs(duty["i"]), abs(duty["q"])) <= 1.5,
                   f"{duty['i']:.2f} and {duty['q']:.2f} ps, duty codes {codes['duty_i']} and {codes['duty_q']}")
        self.check("PRBS7 check of 1024 bits without error",
                   codes["check_bits"] >= 1024 and codes["check_errors"] == 0,
                   f"{codes['check_bits']} bits, {codes['check_errors']} errors")
        self.check_decisions()
        ports = codes["ports"]
        self.check("registers agree with the lane ports",
                   ports.trims == tuple(map(tuple, codes["trims"])) and ports.ctle_word == codes["ctle_word"]
                   and ports.det_trim == codes["det_trim"] and abs(ports.fine - codes["fine"]) <= 1
                   and [ports.det_trim, ports.det_trim_i, ports.det_trim_q] == codes["det_trims"]
                   and abs(ports.duty_i - codes["duty_i"]) <= 1 and abs(ports.duty_q - codes["duty_q"]) <= 1
                   and (ports.coarse_i, ports.coarse_q) == (codes["coarse_i"], codes["coarse_q"]),
                   f"ports F {ports.fine}, duty {ports.duty_i}/{ports.duty_q}, cells {ports.coarse_i}/{ports.coarse_q}, "
                   f"CTLE word {ports.ctle_word}")
        return residual
