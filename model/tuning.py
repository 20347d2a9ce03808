import numpy as np

BANDS = 64
CODES = 32
DIVIDE = 12


class TuningTable:
    """Ring frequency f(band, code), linear in code between the measured codes of each band.

    A band may be measured at the preset code alone, which is all that the band search
    sees; such a band gives no frequency at any other code.
    """

    def __init__(self, points, bands=BANDS, codes=CODES):
        rows = {}
        for (band, code), frequency in points.items():
            if not 0 <= band < bands or not 0 <= code <= codes:
                raise ValueError(f"point (band {band}, code {code}) outside the table")
            if not (np.isfinite(frequency) and frequency > 0):
                raise ValueError(f"band {band}, code {code}: frequency {frequency} is not positive and finite")
            rows.setdefault(band, {})[code] = float(frequency)
        missing = sorted(set(range(bands)) - set(rows))
        if missing:
            raise ValueError(f"no frequency at band {missing[0]}")
        self.codes = codes
        self.rows = {}
        for band, row in rows.items():
            measured = np.array(sorted(row), dtype=float)
            values = np.array([row[code] for code in sorted(row)])
            if np.any(np.diff(values) <= 0):
                raise ValueError(f"band {band} does not rise with the storage code: {values}")
            self.rows[band] = (measured, values)
        self.bands = bands
        self._known = {}

    def __deepcopy__(self, memo):
        # The table does not change once built, and every start-up run of a lock sweep copies its run.
        return self

    def complete(self, band):
        measured = self.rows[band][0]
        return measured[0] == 0 and measured[-1] == self.codes

    def frequency(self, band, code):
        if (band, code) not in self._known:
            self._known[band, code] = self._frequency(band, code)
        return self._known[band, code]

    def _frequency(self, band, code):
        measured, values = self.rows[band]
        if code in measured:
            return float(values[list(measured).index(code)])
        if not self.complete(band):
            raise ValueError(f"band {band} is measured at codes {measured.astype(int).tolist()} only, not at {code}")
        return float(np.interp(code, measured, values))

    def step_ui(self, band, code):
        """Phase drift per reference cycle of one storage step at (band, code): 12 times its fractional step."""
        low = min(max(int(np.floor(code)), 0), self.codes - 1)
        return DIVIDE * (self.frequency(band, low + 1) / self.frequency(band, low) - 1)

    def lock_code(self, band, target):
        """The code, fractional, at which the band runs at target; it may lie past either rail."""
        if not self.complete(band):
            raise ValueError(f"band {band} is not measured from code 0 to {self.codes}")
        measured, row = self.rows[band]
        upper = min(max(int(np.searchsorted(row, target)), 1), len(row) - 1)
        share = (target - row[upper - 1]) / (row[upper] - row[upper - 1])
        return float(measured[upper - 1] + share * (measured[upper] - measured[upper - 1]))

    def band_step(self, band, code=CODES // 2):
        """Fractional step to the next band up at a code."""
        upper = min(band + 1, self.bands - 1)
        return self.frequency(upper, code) / self.frequency(band, code) - 1
