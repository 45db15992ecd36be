"""Write the synthetic section bench records in this folder that tests/test_section_post.py reads."""

import math
import shutil
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("time", "v(vin)", "v(vout)", "frequency_hz")

VCM = 0.7
TONES_HZ = (300.0, 605.0, 910.0)
POINTS_PER_PERIOD = 110
PERIODS = 2.02

# gains in dB of the three tones at 10 mV and 200 mV rms, and the THD record's second harmonic
GAINS_DB = {10: (0.0, 3.0, 7.0), 200: (0.0, 0.5, 0.8)}
THD_HD2 = 0.02


def record(tone_hz, level_mv, gain_db, hd2=0.0):
    time = np.arange(int(PERIODS * POINTS_PER_PERIOD) + 1) / (POINTS_PER_PERIOD * tone_hz)
    phase = 2 * np.pi * tone_hz * time
    drive = math.sqrt(2) * 1e-3 * level_mv
    output = drive * 10 ** (gain_db / 20)
    vin = VCM + drive * np.sin(phase)
    vout = VCM + output * np.sin(phase - 0.7) + hd2 * output * np.sin(2 * phase - 0.3)
    return np.column_stack([time, vin, vout, np.full_like(time, tone_hz)])


def write(path, data):
    # the header spacing of ngspice wrdata with wr_vecnames
    header = "".join(f" {word:<15}" for word in COLUMNS)
    rows = ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_case(name, gains):
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for level, levels in gains.items():
        for index, (tone, gain) in enumerate(zip(TONES_HZ, levels)):
            write(folder / f"section_{level}mv_{index}.dat", record(tone, level, gain))
    write(folder / "section_thd.dat", record(TONES_HZ[-1], 100, 2.0, THD_HD2))
    print(f"wrote {name}/")


def main():
    write_case("rising", GAINS_DB)
    # the same gains with the peak on the first tone of each level
    write_case("falling", {level: gains[::-1] for level, gains in GAINS_DB.items()})


if __name__ == "__main__":
    main()
