import csv
import json
import os
import shutil

import pytest

from analysis import datasheet
from model import blocks

CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = ("1e-09", "4e-09", "8e-09", "1.2e-08", "1.6e-08", "2e-08", "2.4e-08", "2.8e-08", "3.1e-08")
COMPARATOR = ("tau_us", "tau_i_us", "tau_r_us", "slow_trip_lo_mv", "slow_trip_hi_mv", "threshold_step_mv",
              "charge_fc", "overlap_ns")


def rewrite(path, records, drop=()):
    """A results table with the given records set and every record of the (bench, name) pairs in drop
    taken out."""
    with open(path) as table:
        lines = table.read().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    kept = [row for row in rows if (row["bench"], row["name"]) not in drop
            and (row["bench"], row["corner"], row["point"], row["name"]) not in records]
    with open(path, "w") as table:
        table.write("".join(line + "\n" for line in comments))
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["bench", "corner", "point", "name", "value"])
        writer.writerows([row["bench"], row["corner"], row["point"], row["name"], row["value"]] for row in kept)
        writer.writerows([*key, f"{value:.6g}"] for key, value in records.items())


def known_records():
    """Every record that the new rows read, each a number whose misuse would show."""
    measured = {}
    for corner, base in zip(CORNERS, (1.0, 2.0, 0.5)):
        for offset, name in enumerate(COMPARATOR):
            measured[("comparator", corner, "", name)] = base + 0.125 * offset
        measured[("steer", corner, "", "pin_limit_ua")] = {"tt": 0.6, "ss_cold": 0.25, "ff_hot": 1.0}[corner]
        for point in POINTS:
            measured[("convert", corner, f"iin={point}", "timeout")] = 0
    measured[("convert", "tt", "iin=1e-09", "timeout")] = 1
    measured[("convert", "ss_cold", "iin=1e-09", "timeout")] = 1
    measured[("convert", "ss_cold", "iin=4e-09", "timeout")] = 1

    # code and ratio error apart at 4, 16 and 28 nA
    for corner, codes, ratios in (("tt", (-1, 0, -1), (-0.3, 0.2, -0.1)),
                                  ("ss_cold", (0, -1, 0), (0.05, -0.4, 0.1)),
                                  ("ff_hot", (1, 0, 0), (0.6, 0.02, 0.03))):
        for point, code, ratio in zip(("4e-09", "1.6e-08", "2.8e-08"), codes, ratios):
            measured[("convert", corner, f"iin={point}", "error_lsb")] = code
            measured[("convert", corner, f"iin={point}", "ratio_error_lsb")] = ratio
    for corner, period in zip(CORNERS, (30.0, 50.0, 20.0)):
        measured[("convert", corner, "iin=1.6e-08", "t_r_us")] = period

    model = {}
    for corner, period in zip(CORNERS, (99.25, 100.25, 99.5)):
        model[("model", corner, "", "model_period_us")] = period
        model[("model", corner, "", "transistor_period_us")] = 100.0
    return measured, model


@pytest.fixture
def results(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(datasheet.RESULTS, folder)
    measured, model = known_records()
    rewrite(folder / "characterization.csv", measured)
    rewrite(folder / "model_figures.csv", model)
    set_trim(folder, blocks.trim_code())
    return folder


def set_trim(folder, trim):
    for corner in CORNERS:
        path = folder / f"model_params_{corner}.json"
        params = json.loads(path.read_text())
        params["trim"] = trim
        path.write_text(json.dumps(params))


def row(text, first):
    """Cells of the list-table row whose first cell starts with first."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("   * - ") and line[7:].startswith(first):
            cells = [line[7:]]
            for following in lines[index + 1:]:
                if not following.startswith("     - "):
                    break
                cells.append(following[7:])
            return cells
    raise AssertionError(f"no row {first}")


def test_comparator_rows_from_the_extracted_core(results):
    text = datasheet.document(str(results))
    assert row(text, "Comparator delay in the loop")[2:7] == [
        "0.5", "1", "2", "us", "extracted core, comparator bench, ``make characterize``"]
    assert row(text, "Lower trip point")[2:5] == ["0.88", "1.4", "2.4"]
    assert row(text, "Upper trip point")[2:5] == ["1", "1.5", "2.5"]
    assert row(text, "Largest step of a threshold")[2:5] == ["1.1", "1.6", "2.6"]
    assert row(text, "Largest net charge")[2:5] == ["1.2", "1.8", "2.8"]
    assert row(text, "Overlap of the two threshold select pairs")[2:5] == ["1.4", "1.9", "2.9"]
    assert "input comparator's delay is 1.12 us and the reference comparator's 1.25 us" in text


def test_code_error_and_ratio_error_apart(results):
    text = datasheet.document(str(results))
    trim = blocks.trim_code()
    assert row(text, "Code error")[1:6] == [f"4, 16 and 28 nA, trim {trim}", "-1", "-1 to 0", "1", "LSB"]
    ratio = row(text, "Ratio error, 32 T_R / T_I")
    assert ratio[1:5] == [f"4, 16 and 28 nA, trim {trim}", "-0.4", "-0.3 to 0.2", "0.6"]


def test_signed_period_error_of_the_model(results):
    text = datasheet.document(str(results))
    assert row(text, "Input period error of the model")[2:6] == ["-0.75", "-0.75", "0.25", "%"]


def test_pin_and_over_range(results):
    text = datasheet.document(str(results))
    assert row(text, "input at which the pin comes within 0.1 V")[1:] == ["600 nA", "250 nA", "1000 nA"]
    assert "up to 250 nA at ``ss_cold`` (1.08 V)" in text
    assert "as recorded at 100 nA and 1 uA" in text
    assert "up to 1 uA" not in text


def test_latency_from_the_reference_period(results):
    text = datasheet.document(str(results))
    assert row(text, "t1 to the store")[1] == ("1 reference period (T_R, 20 to 50 us at 16 nA, extracted core, "
                                              "convert bench, ``make characterize``)")
    assert row(text, "t1 to ``valid``")[1] == "T_R + 2 to 3 ``clk`` periods (81 to 142 us)"


def test_timeouts_of_the_first_conversion(results):
    text = datasheet.document(str(results))
    assert ("the first conversion ended in the timeout at 1 nA (``tt`` and ``ss_cold``) and 4 nA "
            "(``ss_cold``).") in text


def test_missing_comparator_records_are_named(results):
    drop = {("comparator", "charge_fc"), ("steer", "pin_limit_ua")}
    rewrite(results / "characterization.csv", {}, drop=drop)
    with pytest.raises(datasheet.ResultError) as error:
        datasheet.document(str(results))
    message = str(error.value)
    assert "comparator charge_fc at tt, ss_cold, ff_hot" in message
    assert "steer pin_limit_ua at ss_cold, tt, ff_hot" in message


def test_records_of_the_earlier_comparator_bench_fail(results):
    rewrite(results / "characterization.csv", {}, drop={("comparator", name) for name in COMPARATOR[1:]})
    with pytest.raises(datasheet.ResultError, match="comparator tau_i_us at tt"):
        datasheet.document(str(results))


def test_missing_timeout_record_fails(results):
    rewrite(results / "characterization.csv", {}, drop={("convert", "timeout")})
    with pytest.raises(datasheet.ResultError, match="convert timeout at tt iin=1e-09"):
        datasheet.document(str(results))


def test_signed_period_error_needs_both_periods(results):
    rewrite(results / "model_figures.csv", {}, drop={("model", "transistor_period_us")})
    with pytest.raises(datasheet.ResultError, match="model transistor_period_us at tt"):
        datasheet.document(str(results))


def test_missing_table_fails(results):
    os.remove(results / "characterization.csv")
    with pytest.raises(OSError):
        datasheet.document(str(results))


def test_garbled_table_fails(results):
    with open(results / "characterization.csv", "a") as table:
        table.write("comparator,tt,,tau_us,fast\n")
    with pytest.raises(ValueError):
        datasheet.document(str(results))


def test_over_range_record_without_its_header_fails(results):
    lines = (results / "overrange.txt").read_text().splitlines()
    (results / "overrange.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(datasheet.ResultError, match="generated by make overrange"):
        datasheet.document(str(results))


def test_model_records_of_another_trim_fail(results):
    set_trim(results, blocks.trim_code() + 1)
    with pytest.raises(datasheet.ResultError, match="model_params_tt.json holds trim"):
        datasheet.document(str(results))
