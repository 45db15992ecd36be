"""Write the synthetic .op files in this folder from op_tt.dat, which tests/test_supply_branches.py reads."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent


def table():
    header, row = (FOLDER / "op_tt.dat").read_text().splitlines()[:2]
    return header.split(), row.split()


def write(name, header, rows):
    lines = ["  ".join(header)] + ["  ".join(row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main():
    header, row = table()

    # OTA2's MP2 column dropped
    column = header.index("i(v.xdut.v_o2_mp2)")
    write("op_missing_column.dat", header[:column] + header[column + 1:], [row[:column] + row[column + 1:]])

    # the wells' value garbled
    column = header.index("i(v.xdut.v_wells)")
    write("op_not_a_number.dat", header, [row[:column] + ["5.2e-13x"] + row[column + 1:]])

    # a second point, as from a sweep
    write("op_two_rows.dat", header, [row, row])


if __name__ == "__main__":
    main()
