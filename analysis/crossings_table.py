"""Tables of the crossings run, read from the run folders that signoff sim leaves."""

import os
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
POINT = re.compile(r"^(.*)_(iin)_(.+)$")
COLUMNS = {
    "convert": ["ratio_error_lsb", "code", "t_r_us", "rate_sps", "t_conv_us"],
    "tripgen": ["vth_lo_v", "v_h_mv", "comp_full_mv", "comp_error_pct", "comp_over_mv", "vh_shift_pct"],
    "steer": ["source_gain", "sink_gain", "source_gain_1n", "sink_gain_1n", "pin_v", "idd_cmp_na",
              "compliance_pct_sink_250m", "leak_pa_at_500m", "kick_mv"],
    "comparator": ["tau_us", "window_mv", "offset_mv", "idd_na", "kick_fc", "leak_hi_na"],
}


def figures(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path) as handle:
                for line in handle:
                    match = FIGURE.match(line.strip())
                    if match:
                        values[match.group(1)] = match.group(2)
    return values


def runs(out, bench):
    root = os.path.join(out, "spec", bench)
    found = {}
    if os.path.isdir(root):
        for entry in sorted(os.listdir(root)):
            match = POINT.match(entry)
            corner, point = (match.group(1), f"{match.group(2)}={match.group(3)}") if match else (entry, "")
            found[(corner, point)] = figures(os.path.join(root, entry))
    return found


def main(argv):
    corners = argv[0].split(",")
    folders = argv[1:]
    missing = []
    out = []
    for bench, columns in COLUMNS.items():
        results = {}
        for folder in folders:
            results.update(runs(folder, bench))
        out += [f"{bench}:", "",
                "| corner | point | " + " | ".join(columns) + " |",
                "|---" * (len(columns) + 2) + "|"]
        for corner in corners:
            points = sorted(point for (name, point) in results if name == corner)
            if not points:
                missing.append(f"{bench} {corner}")
            for point in points:
                values = results[(corner, point)]
                cells = [f"{float(values[name]):.4g}" if name in values else "missing" for name in columns]
                missing += [f"{bench} {corner} {point} {name}" for name in columns if name not in values]
                out.append(f"| {corner} | {point or '-'} | " + " | ".join(cells) + " |")
        out.append("")
    print("\n".join(out).rstrip())
    if missing:
        print("crossings_table: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
