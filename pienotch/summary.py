"""The main job: S-parameters, noise figure and trimmed rejection at tt, as a table."""

from __future__ import annotations

import re
import subprocess
import sys

ROWS = [
    ("sparam", "s21_db", "S21 at 2.44 GHz", "dB"),
    ("sparam", "s11_max_db", "largest S11, 2.40 to 2.48 GHz", "dB"),
    ("noise", "nf_db", "noise figure at 2.44 GHz", "dB"),
    ("trim", "ir_before_at_trim_db", "rejection before trim (F = 4, Q = 0), 27 C, 1.8 V", "dB"),
    ("trim", "ir_before_db", "same, worst over -20 to 85 C and 1.71 to 1.89 V", "dB"),
    ("trim", "ir_at_trim_db", "rejection after trim, 27 C, 1.8 V", "dB"),
    ("trim", "ir_db", "same, worst over -20 to 85 C and 1.71 to 1.89 V", "dB"),
    ("trim", "trim_f", "trim F code", ""),
    ("trim", "trim_q", "trim Q code", ""),
]


def figures(config: str, bench: str) -> dict[str, str]:
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt"],
                            capture_output=True, text=True, check=False)
    match = re.search(rf"^{bench} tt: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or "=" not in match.group(1):
        sys.exit(f"signoff sim {bench} gave no figures:\n{result.stdout}{result.stderr}")
    return dict(item.split("=", 1) for item in match.group(1).split(", "))


def main(config: str) -> None:
    values = {bench: figures(config, bench) for bench in sorted({row[0] for row in ROWS})}
    print(f"{'figure at tt (notch core extracted)':52} {'value':>10}")
    for bench, name, label, unit in ROWS:
        print(f"{label:52} {values[bench][name]:>10} {unit}")


if __name__ == "__main__":
    main(sys.argv[1])
