"""Write the synthetic terms files in this folder that tests/test_dc_gain.py reads."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# round figures near the landed section's: e1 = 0.1, e2 = 0.12, g = 1.5
BASE = {"gm1_s": 2e-9, "gout1_s": 0.2e-9, "gm2_s": 2e-9, "gout2_s": 0.24e-9,
        "split_v1": -0.06, "split_vout": 0.06, "fuse_s": -50e-9, "fuse_1k_s": -48e-9,
        "copy": 1.0, "drain_pos_s": 0.2e-9, "pm_swing": 0.5, "drain_neg_s": 0.2e-9,
        "bench_v1_gain_db": -1.0, "bench_dc_gain_db": -2.0}


def lines(terms):
    return [f"{name} = {value:.6e}" for name, value in terms.items()]


def replaced(body, name, line):
    return [line if text.startswith(f"{name} = ") else text for text in body]


def write(name, body):
    (FOLDER / name).write_text("\n".join([f"# synthetic terms: {name}", *body]) + "\n")


def main():
    # drain terms over G1: copy drain_pos_s pm_swing against drain_neg_s
    write("positive_arm_larger.txt", lines(dict(BASE, drain_pos_s=0.8e-9, drain_neg_s=0.1e-9)))
    write("negative_arm_larger.txt", lines(dict(BASE, drain_pos_s=0.2e-9, drain_neg_s=0.4e-9)))
    write("no_drains.txt", lines(dict(BASE, drain_pos_s=0.0, drain_neg_s=0.0)))

    base = lines(BASE)
    write("missing_term.txt", [line for line in base if not line.startswith("drain_neg_s")])
    write("duplicated_term.txt", base + [f"fuse_s = {BASE['fuse_s']:.6e}"])
    write("garbled_line.txt", replaced(base, "copy", f"copy {BASE['copy']:.6e}"))
    write("not_a_number.txt", replaced(base, "fuse_s", "fuse_s = -5.0e-0x8"))
    write("not_finite.txt", replaced(base, "gout2_s", "gout2_s = nan"))
    write("unknown_term.txt", base + ["e3 = 0.1"])

if __name__ == "__main__":
    main()
