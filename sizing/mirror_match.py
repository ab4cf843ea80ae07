#!/usr/bin/env python3
import csv
import math
import os
import re
import subprocess
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
models = os.path.join(pdk, "libs.tech", "ngspice", "models")
level = 16e-9

mirrors = {"input": "xmnin", "sink": "xmnsink", "fold": "xmnfold", "pmos_input": "xmpin", "source": "xmpsrc"}
cascodes = {"input": "xmcin", "sink": "xmcsink", "fold": "xmcfold", "pmos_input": "xmcpin", "source": "xmcpsrc"}


def kit_mismatch():
    text = open(os.path.join(models, "sg13g2_moslv_mismatch.lib")).read()
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*([-\d.eE+]+)", text)}


def unit(value):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def devices():
    found = {}
    for line in open(os.path.join(root, "spice", "steer.spice")):
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            params = dict(item.split("=") for item in fields[6:] if "=" in item)
            found[fields[0]] = (fields[5][8], unit(params["w"]), unit(params["l"]))
    return found


def operating_point(names, kinds):
    deck = [
        "mirror operating point",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        f".include {root}/spice/steer.spice",
        f".include {root}/spice/bias.spice",
        "vdd vdd 0 1.2",
        f"iin vdd iin dc {level}",
        "vdir dir 0 0",
        "vpark park 0 0",
        "xsteer vdd 0 iin out dir park vcasn vcasp pcopy ncopy steer",
        "xbias vdd 0 ncopy vcasn vcasp ih icmp_i icmp_r bias",
        "vout out 0 0.4",
        "vpcopy pcopy 0 0.45",
        "rih ih 0 14meg",
        "vicmp icmp_i 0 0.8",
        "vicmr icmp_r 0 0.8",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name in names:
        device = f"@n.xsteer.{name}.nsg13_lv_{kinds[name]}mos"
        deck.append(f"echo point {name} $&{device}[ids] $&{device}[gm] $&{device}[gds]")
    deck += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write(open(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit")).read())
        with open(os.path.join(folder, "point.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        env = dict(os.environ, PDK="ihp-sg13g2")
        out = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=300).stdout
    points = {}
    for line in out.splitlines():
        if line.startswith("point "):
            _, name, ids, gm, gds = line.split()
            ids = abs(float(ids))
            points[name] = (float(gm) / ids, float(gds) / ids)
    return points


def main():
    kit = kit_mismatch()
    sizes = devices()
    names = list(mirrors.values()) + list(cascodes.values())
    kinds = {name: sizes[name][0] for name in names}
    points = operating_point(names, kinds)

    rows = []
    sigma = {}
    for role, name in mirrors.items():
        kind, width, length = sizes[name]
        area = width * length * 1e12
        prefix = f"sg13g2_lv_{kind}mos_"
        sigma_vt = kit[prefix + "delvto_mm"] / math.sqrt(area)
        sigma_beta = kit[prefix + "factuo_mm"] / math.sqrt(area)
        sigma_w = kit[prefix + "dw_mm"] / width
        sigma_l = kit[prefix + "dl_mm"] / length
        gm_id, gds_id = points[name]
        device = math.sqrt((gm_id * sigma_vt) ** 2 + sigma_beta ** 2 + sigma_w ** 2 + sigma_l ** 2)

        # a cascode's threshold error moves its mirror's drain
        cascode_kind, cascode_width, cascode_length = sizes[cascodes[role]]
        cascode_vt = kit[f"sg13g2_lv_{cascode_kind}mos_delvto_mm"] / math.sqrt(cascode_width * cascode_length * 1e12)
        drain = gds_id * cascode_vt
        sigma[role] = math.hypot(device, drain)
        rows.append([role, name, f"{width * 1e6:g}", f"{length * 1e6:g}", f"{area:.0f}", f"{gm_id:.2f}",
                     f"{gds_id:.3f}", f"{sigma_vt * 1e3:.3f}", f"{100 * device:.3f}", f"{100 * drain:.3f}",
                     f"{100 * sigma[role]:.3f}"])

    sink = math.sqrt(sigma["input"] ** 2 + sigma["sink"] ** 2)
    source = math.sqrt(sigma["input"] ** 2 + sigma["fold"] ** 2 + sigma["pmos_input"] ** 2 + sigma["source"] ** 2)

    # a period sees the mean of both legs, and the input device is common to both
    period = math.sqrt(sigma["input"] ** 2 + (sigma["sink"] ** 2 + sigma["fold"] ** 2
                                               + sigma["pmos_input"] ** 2 + sigma["source"] ** 2) / 4)
    ratio = math.sqrt(2) * period
    lsb = 3 * 32 * (level / 32e-9) * ratio

    table = os.path.join(root, "sizing", "tables", "mirror_match.csv")
    with open(table, "w", newline="") as handle:
        handle.write("# generated by sizing/mirror_match.py\n")
        writer = csv.writer(handle)
        writer.writerow(["role", "device", "w_um", "l_um", "area_um2", "gm_id", "gds_id", "sigma_vt_mv",
                         "sigma_device_pct", "sigma_cascode_pct", "sigma_pct"])
        writer.writerows(rows)
        writer.writerow(["sink_gain", "", "", "", "", "", "", "", "", "", f"{100 * sink:.3f}"])
        writer.writerow(["source_gain", "", "", "", "", "", "", "", "", "", f"{100 * source:.3f}"])
        writer.writerow(["period_gain", "", "", "", "", "", "", "", "", "", f"{100 * period:.3f}"])
        writer.writerow(["cell_ratio", "", "", "", "", "", "", "", "", "", f"{100 * ratio:.3f}"])

    print(f"sink_sigma_pct = {100 * sink:.3f}")
    print(f"source_sigma_pct = {100 * source:.3f}")
    print(f"period_sigma_pct = {100 * period:.3f}")
    print(f"ratio_sigma_pct = {100 * ratio:.3f}")
    print(f"ratio_3sigma_lsb_16n = {lsb:.3f}")


if __name__ == "__main__":
    main()
