"""Write the synthetic ac responses in this folder that tests/test_follower_phase.py reads."""

from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
COLUMNS = ("frequency", "mag", "ph")

# ac dec 200 1 1meg
FREQUENCY = 10 ** (np.arange(1201) / 200)


def format_row(row):
    return "".join(f"{value: .8e} " for value in row)


def write(name, lines, columns=COLUMNS):
    # the header spacing of ngspice wrdata with wr_vecnames
    header = "".join(f" {word:<15}" for word in columns)
    (FOLDER / name).write_text("\n".join([header, *lines]) + "\n")
    print(f"wrote {name}")


def response(transfer):
    """Frequency, magnitude and continuous phase in degrees, as the study's deck writes them."""
    return np.column_stack([FREQUENCY, np.abs(transfer), np.degrees(np.unwrap(np.angle(transfer)))])


def pole(frequency_hz):
    return 1 / (1 + 1j * FREQUENCY / frequency_hz)


def shelf(drop_db):
    """Flat to 100 kHz, then falling linearly in dB against log f to drop_db at 1 MHz."""
    decades = np.clip(np.log10(FREQUENCY) - 5, 0, 1)
    return np.column_stack([FREQUENCY, 10 ** (-drop_db * decades / 20), np.zeros(len(FREQUENCY))])


def main():
    one_pole = response(pole(500))
    rows = {
        "one_pole_500hz.dat": one_pole,
        "two_poles_500hz_5khz.dat": response(pole(500) * pole(5000)),
        "peaking_q2_1khz.dat": response(1 / (1 - (FREQUENCY / 1e3) ** 2 + 1j * FREQUENCY / (1e3 * 2))),
        "falls_2p9db.dat": shelf(2.9),
        "falls_3p1db.dat": shelf(3.1),
        "down_at_first_point.dat": response(pole(0.5)),
    }
    for name, data in rows.items():
        write(name, [format_row(row) for row in data])

    # unreadable or unphysical files, each broken at file line 31
    lines = [format_row(row) for row in one_pole[:60]]
    garbled = lines.copy()
    garbled[29] = garbled[29].replace("e-01", "e-0x1", 1)
    write("garbled.dat", garbled)
    short = lines.copy()
    short[29] = format_row(one_pole[29][:2])
    write("short_row.dat", short)
    falling = one_pole[:60].copy()
    falling[29, 0] = falling[27, 0]
    write("falling_frequency.dat", [format_row(row) for row in falling])
    zero = one_pole[:60].copy()
    zero[29, 1] = 0.0
    write("zero_magnitude.dat", [format_row(row) for row in zero])
    write("wrong_header.dat", lines, ("frequency", "ph", "mag"))
    (FOLDER / "empty.dat").write_text("")
    print("wrote empty.dat")


if __name__ == "__main__":
    main()
