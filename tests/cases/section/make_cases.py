"""Write the synthetic section bench records in this folder that tests/test_section_post.py reads."""

import math
import shutil
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("time", "v(vin)", "v(vout)", "v(v1)", "frequency_hz")

VCM = 0.7
TONES_HZ = (300.0, 605.0, 910.0)
POINTS_PER_PERIOD = 110
PERIODS = 2.02

# gains in dB of the three tones at 10 mV and 200 mV rms, and the THD record's second harmonic
GAINS_DB = {10: (0.0, 3.0, 7.0), 200: (0.0, 0.5, 0.8)}
THD_HD2 = 0.02

# V1 is a cosine, so its crests and troughs fall on samples. At 200 mV rms its centre moves from tone to tone,
# which puts its least sample in one file and its greatest in another.
V1_CENTRES_V = (0.66, 0.70, 0.74)
V1_AMPLITUDE_V = 0.3


def record(tone_hz, level_mv, gain_db, hd2=0.0, v1_centre=VCM, v1_amplitude=None):
    time = np.arange(int(PERIODS * POINTS_PER_PERIOD) + 1) / (POINTS_PER_PERIOD * tone_hz)
    phase = 2 * np.pi * tone_hz * time
    drive = math.sqrt(2) * 1e-3 * level_mv
    output = drive * 10 ** (gain_db / 20)
    vin = VCM + drive * np.sin(phase)
    vout = VCM + output * np.sin(phase - 0.7) + hd2 * output * np.sin(2 * phase - 0.3)
    v1 = v1_centre + (drive if v1_amplitude is None else v1_amplitude) * np.cos(phase)
    return np.column_stack([time, vin, vout, v1, np.full_like(time, tone_hz)])


def write(path, data):
    # the header spacing of ngspice wrdata with wr_vecnames
    header = "".join(f" {word:<15}" for word in COLUMNS)
    rows = ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join([header, *rows]) + "\n")


def write_case(name, gains, v1_centres):
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for level, levels in gains.items():
        for index, (tone, gain) in enumerate(zip(TONES_HZ, levels)):
            if level == 200:
                data = record(tone, level, gain, v1_centre=v1_centres[index], v1_amplitude=V1_AMPLITUDE_V)
            else:
                data = record(tone, level, gain)
            write(folder / f"section_{level}mv_{index}.dat", data)
    write(folder / "section_thd.dat", record(TONES_HZ[-1], 100, 2.0, THD_HD2))
    print(f"wrote {name}/")


def main():
    write_case("rising", GAINS_DB, V1_CENTRES_V)
    # the same gains with the peak on the first tone of each level, and V1's extremes in the other files
    write_case("falling", {level: gains[::-1] for level, gains in GAINS_DB.items()}, V1_CENTRES_V[::-1])


if __name__ == "__main__":
    main()
