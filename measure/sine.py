"""SNDR of the whole converter on the 64-sample coherent record."""
import numpy as np

from measure.codes import captured_codes, read_capture, supply
from measure.common import emit, main, run_dir
from measure.spectrum import RECORD_LENGTH, sndr_db
from measure.stimulus import WARMUP
SIGNAL_BIN = 31
INPUT_HZ = 193.75e6
AMPLITUDE_V = 0.4
LSB_V = 0.05


def ideal_codes(sample_times):
    """An ideal 4-bit quantiser on the same samples, for reference."""
    value = AMPLITUDE_V * np.sin(2 * np.pi * INPUT_HZ * sample_times)
    return np.clip(np.floor(value / LSB_V) + 8, 0, 15)


def measure():
    table = read_capture(run_dir() / "sine.txt")
    sample_times, codes = captured_codes(table, supply(), WARMUP + RECORD_LENGTH)
    print("codes:", *codes[WARMUP:])
    emit("sndr_db", sndr_db(codes[WARMUP:], SIGNAL_BIN))
    emit("sndr_ideal_db", sndr_db(ideal_codes(sample_times[WARMUP:]), SIGNAL_BIN))


if __name__ == "__main__":
    main(measure)
