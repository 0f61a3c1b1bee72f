import argparse
import dataclasses
import math
import pathlib
import sys

from dioptra_lc.measure import FLOOR

TARGET_HZ = 2.44e9
LIMIT_PCT = 0.5

# amplitude targets
TANK_TARGET_VPK = 0.55
# The amplitude is read at OUTP - OUTN under the divider load. The highest ratio of that to the tank
# amplitude, over the corners and crossings, sets the pin target, so that the tank keeps 0.55 V
# wherever the part is trimmed. On the extracted core it is 0.797 at slow_cold at mid codes (whole
# bench) and at most 0.793 at the trimmed codes (trim bench); doc/crossings.rst holds it under 0.80
# at every crossing.
PIN_RATIO = 0.80
TARGET_VPK = TANK_TARGET_VPK * PIN_RATIO
FLOOR_VPK = FLOOR * PIN_RATIO

BANK_BITS = 5
TAIL_CODES = 16
FIRST_TAIL = 8


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    bank: int
    tail: int
    freq_hz: float
    out_vpk: float
    error_pct: float
    measurements: int

    def report(self):
        """The figures as 'name = number' lines; the error is printed as its magnitude."""
        return "\n".join([
            f"bank_code = {self.bank}",
            f"tail_code = {self.tail}",
            f"freq_hz = {self.freq_hz:.6e}",
            f"freq_error_pct = {abs(self.error_pct):.4f}",
            f"out_vpk = {self.out_vpk:.4f}",
            f"measurements = {self.measurements}",
        ])


class Trim:
    def __init__(self, measure, target_hz=TARGET_HZ, target_vpk=TARGET_VPK):
        self.measure = measure
        self.target_hz = target_hz
        self.target_vpk = target_vpk
        self.seen = {}

    def read(self, bank, tail):
        key = (bank, tail)
        if key not in self.seen:
            try:
                freq, amp = (float(value) for value in self.measure(bank, tail))
            except (TypeError, ValueError) as error:
                raise TrimError(f"measurement at B = {bank}, T = {tail} is unusable: {error}") from None
            if not (math.isfinite(freq) and math.isfinite(amp)):
                raise TrimError(f"measurement at B = {bank}, T = {tail} is not a number ({freq}, {amp})")
            if freq <= 0 or amp < FLOOR_VPK:
                raise TrimError(f"no oscillation at B = {bank}, T = {tail} ({freq:g} Hz, {amp:g} V)")
            self.seen[key] = (freq, amp)
            self._check_order(tail)
        return self.seen[key]

    def _check_order(self, tail):
        row = sorted((bank, freq) for (bank, code), (freq, _) in self.seen.items() if code == tail)
        for (low_code, low_freq), (high_code, high_freq) in zip(row, row[1:]):
            if not high_freq < low_freq:
                raise TrimError(f"frequency does not fall with bank code at T = {tail}: "
                                f"B = {low_code} gives {low_freq:g} Hz, B = {high_code} gives {high_freq:g} Hz")

    def strong(self, bank, tail):
        return self.read(bank, tail)[1] >= self.target_vpk

    def distance(self, bank, tail):
        return abs(self.read(bank, tail)[0] - self.target_hz)

    def bank_search(self):
        bank = 0
        for bit in reversed(range(BANK_BITS)):
            trial = bank | 1 << bit
            freq, _ = self.read(trial, FIRST_TAIL)
            if freq >= self.target_hz:
                bank = trial
        return bank

    def least_tail(self, bank):
        top = TAIL_CODES - 1
        if self.strong(bank, FIRST_TAIL):
            low, high = -1, FIRST_TAIL
        elif self.strong(bank, top):
            low, high = FIRST_TAIL, top
        else:
            raise TrimError(f"the amplitude stays under {self.target_vpk:.3f} V at B = {bank} even at T = {top}")
        while high - low > 1:
            middle = (low + high) // 2
            if self.strong(bank, middle):
                high = middle
            else:
                low = middle
        return high

    def raise_tail(self, bank, tail):
        """Least T from tail upwards that gives the target at bank, or None when even T = 15 falls short."""
        while not self.strong(bank, tail):
            if tail == TAIL_CODES - 1:
                return None
            tail += 1
        return tail

    def run(self):
        # bank before tail: a higher bank code lowers Rp, so a tail trimmed first would be left short
        bank = self.bank_search()
        tail = self.least_tail(bank)

        # The tail current pulls the frequency by nearly a bank step at slow_cold, so both neighbours
        # are read again after every change of B or T. A neighbour short even at T = 15 is passed over.
        weak = set()
        while True:
            codes = [code for code in (bank, bank - 1, bank + 1) if 0 <= code < 1 << BANK_BITS and code not in weak]
            for code in sorted(codes, key=lambda code: self.distance(code, tail)):
                raised = self.raise_tail(code, tail)
                if raised is not None:
                    break
                weak.add(code)
            if (code, raised) == (bank, tail):
                break
            bank, tail = code, raised

        # final check
        freq, amp = self.read(bank, tail)
        error_pct = 100 * (freq - self.target_hz) / self.target_hz
        if abs(error_pct) > LIMIT_PCT:
            raise TrimError(f"final check failed: B = {bank}, T = {tail} lands {error_pct:+.3f}% from the target")
        if amp < self.target_vpk:
            raise TrimError(f"final check failed: B = {bank}, T = {tail} gives {amp:.3f} V")
        return Result(bank, tail, freq, amp, error_pct, len(self.seen))


def trim(measure, target_hz=TARGET_HZ, target_vpk=TARGET_VPK):
    """Run the procedure on measure(bank, tail) -> (frequency in Hz, OUTP - OUTN peak in V)."""
    return Trim(measure, target_hz, target_vpk).run()


def read_measurements(path):
    """Rows 'bank tail frequency_hz amplitude_v' of a file; '#' starts a comment."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"{path} does not exist")
    table = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise TrimError(f"{path}:{number}: expected 'bank tail frequency_hz amplitude_v', got {line.strip()!r}")
        try:
            bank, tail = int(words[0]), int(words[1])
            freq, amp = float(words[2]), float(words[3])
        except ValueError:
            raise TrimError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
        if not (0 <= bank < 1 << BANK_BITS and 0 <= tail < TAIL_CODES):
            raise TrimError(f"{path}:{number}: code out of range: B = {bank}, T = {tail}")
        table[bank, tail] = (freq, amp)
    if not table:
        raise TrimError(f"{path} holds no measurements")
    return table


def from_table(table):
    def lookup(bank, tail):
        if (bank, tail) not in table:
            raise TrimError(f"the file has no measurement at B = {bank}, T = {tail}")
        return table[bank, tail]

    return lookup


def from_tester(source, sink):
    """Ask for each measurement on sink and read it from source as 'frequency_hz amplitude_v'."""

    def ask(bank, tail):
        print(f"measure B={bank} T={tail}", file=sink, flush=True)
        line = source.readline()
        if not line:
            raise TrimError(f"the input ended before the measurement at B = {bank}, T = {tail}")
        words = line.split()
        if len(words) != 2:
            raise TrimError(f"expected 'frequency_hz amplitude_v' at B = {bank}, T = {tail}, got {line.strip()!r}")
        try:
            return float(words[0]), float(words[1])
        except ValueError:
            raise TrimError(f"not numbers at B = {bank}, T = {tail}: {line.strip()!r}") from None

    return ask


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="bank and tail codes of one part, from measurements at OUTP - OUTN under the divider load")
    parser.add_argument("table", nargs="?",
                        help="file of 'bank tail frequency_hz amplitude_v' rows; without it the codes to measure "
                             "are printed one at a time and each measurement is read from standard input")
    parser.add_argument("--target-hz", type=float, default=TARGET_HZ)
    parser.add_argument("--target-vpk", type=float, default=TARGET_VPK, help="amplitude target at the pins")
    args = parser.parse_args(argv)
    for name, value in (("--target-hz", args.target_hz), ("--target-vpk", args.target_vpk)):
        if not (math.isfinite(value) and value > 0):
            parser.error(f"{name} must be a positive number, not {value}")
    try:
        if args.table:
            measure = from_table(read_measurements(args.table))
        else:
            measure = from_tester(sys.stdin, sys.stdout)
        result = trim(measure, args.target_hz, args.target_vpk)
    except TrimError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
