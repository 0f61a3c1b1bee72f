"""Production trim of the bank code B and the tail code T from measured frequency and amplitude.

The bank is searched first at T = 8, then the least T that gives the target amplitude at that bank
code, then both neighbouring bank codes at the final T. Trimming current first would leave the
amplitude on its limit once the bank moves, because a higher bank code lowers the tank's Rp. The
tail current also pulls the frequency by up to half a bank step, so a neighbour that falls short of
the target amplitude at the final T is measured again one T higher until it reaches it.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

from dioptra_lc.measure import FLOOR

TARGET_HZ = 2.44e9
TARGET_VPK = 0.55
LIMIT_PCT = 0.5
LIMIT_VPK = 0.5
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
    amp_vpk: float
    error_pct: float
    measurements: int

    def report(self):
        """The figures as 'name = number' lines; the error is printed as its magnitude."""
        return "\n".join([
            f"bank_code = {self.bank}",
            f"tail_code = {self.tail}",
            f"freq_error_pct = {abs(self.error_pct):.4f}",
            f"amp_vpk = {self.amp_vpk:.4f}",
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
            if freq <= 0 or amp < FLOOR:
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

    def bank_search(self):
        bank = 0
        for bit in reversed(range(BANK_BITS)):
            trial = bank | 1 << bit
            freq, _ = self.read(trial, FIRST_TAIL)
            if freq >= self.target_hz:
                bank = trial
        return bank

    def tail_search(self, bank):
        if self.read(bank, TAIL_CODES - 1)[1] < self.target_vpk:
            raise TrimError(f"the amplitude stays under {self.target_vpk} V at B = {bank} even at T = {TAIL_CODES - 1}")
        low, high = -1, TAIL_CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.read(bank, middle)[1] >= self.target_vpk:
                high = middle
            else:
                low = middle
        return high

    def run(self):
        bank = self.bank_search()
        tail = self.tail_search(bank)
        best = None
        for code in (bank - 1, bank, bank + 1):
            if not 0 <= code < 1 << BANK_BITS:
                continue
            # the tail current pulls the frequency, so a neighbour short of the amplitude gets more current
            level = tail
            freq, amp = self.read(code, level)
            while amp < self.target_vpk and level < TAIL_CODES - 1:
                level += 1
                freq, amp = self.read(code, level)
            if amp < self.target_vpk:
                continue
            error = abs(freq - self.target_hz)
            if best is None or error < best[0]:
                best = (error, code, level, freq, amp)
        if best is None:
            raise TrimError(f"no bank code near B = {bank} gives {self.target_vpk} V")
        _, code, tail, freq, amp = best
        error_pct = 100 * (freq - self.target_hz) / self.target_hz
        if abs(error_pct) > LIMIT_PCT:
            raise TrimError(f"final check failed: B = {code}, T = {tail} lands {error_pct:+.3f}% from the target")
        if amp < LIMIT_VPK:
            raise TrimError(f"final check failed: B = {code}, T = {tail} gives {amp:.3f} V")
        return Result(code, tail, freq, amp, error_pct, len(self.seen))


def trim(measure, target_hz=TARGET_HZ, target_vpk=TARGET_VPK):
    """Run the procedure on measure(bank, tail) -> (frequency in Hz, differential peak in V)."""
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="bank and tail codes from a file of measurements")
    parser.add_argument("measurements")
    parser.add_argument("--target-hz", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)
    try:
        table = read_measurements(args.measurements)

        def lookup(bank, tail):
            if (bank, tail) not in table:
                raise TrimError(f"the file has no measurement at B = {bank}, T = {tail}")
            return table[bank, tail]

        result = trim(lookup, args.target_hz)
    except TrimError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
