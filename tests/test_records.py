# Record summary tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("records", ROOT / "tools" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def write_run(folder, bench, name, text):
    path = folder / "spec" / bench / name / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def trimmed(ideal, word, error, index=1.0):
    return (f"temperature: trim word {word}, residual 1.00\nideal_word = {ideal}\nword = {word}\n"
            f"error_c = {error}\nmim_index_pct = {index}\n")


def refused(ideal, index=1.0):
    return (f"ideal_word = {ideal}\ntemperature: trim refused at 27 degC: the needed trim word "
            f"{ideal} leaves 0 to 31\nmim_index_pct = {index}\n")


# trim record
def test_trim_record_known_spread(tmp_path):
    # ideal words 20, 22 and 24 have a mean of 22 and a sample sigma of 2
    # and MIM indices of 10, 13 and 16 % a mean of 13 % and a sigma of 3 %
    for sample, (ideal, word, error) in enumerate([(20.0, 20, 1.5), (22.0, 22, 2.75), (24.0, 24, 0.5)], 1):
        write_run(tmp_path, "temperature", f"ss_000C_1v62_sample_{sample}",
                  trimmed(ideal, word, error, 7.0 + 3 * sample))
    write_run(tmp_path, "temperature", "ss_000C_1v62", trimmed(21.0, 21, 0.3))
    lines = records.trim_record(tmp_path)
    print("\n".join(lines))
    assert "3 samples, ideal word mean 22.00, sigma 2.00, 4 sigma band 14.00 to 30.00" in lines[0]
    assert "trim words 20 to 24, worst error 2.75 degC (sample 2)" in lines[2]
    assert lines[3].endswith("refused 0")
    assert lines[4] == ("ss_000C_1v62: MIM index of the word-16 read, mean +13.00 %, sigma 3.00 %, "
                        "+10.00 to +16.00 %")


def test_trim_record_worst_in_either_order(tmp_path):
    for sample, error in enumerate([3.5, 1.0], 1):
        write_run(tmp_path / "a", "temperature", f"ff_070C_1v98_sample_{sample}", trimmed(5.0 + sample, 6, error))
    for sample, error in enumerate([1.0, 3.5], 1):
        write_run(tmp_path / "b", "temperature", f"ff_070C_1v98_sample_{sample}", trimmed(5.0 + sample, 6, error))
    assert "worst error 3.50 degC (sample 1)" in records.trim_record(tmp_path / "a")[2]
    assert "worst error 3.50 degC (sample 2)" in records.trim_record(tmp_path / "b")[2]


def test_trim_record_lists_refusals(tmp_path):
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_1", trimmed(30.0, 30, 1.0))
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_2", refused(61.5))
    lines = records.trim_record(tmp_path)
    assert "ideal words 30.00 to 61.50" in lines[1]
    assert "refused 1" in lines[3]
    assert "sample 2: the needed trim word 61.5 leaves 0 to 31" in lines[4]


def test_trim_record_fails_on_a_garbled_or_missing_log(tmp_path):
    with pytest.raises(records.RecordError):
        records.trim_record(tmp_path)
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_1", trimmed(30.0, 30, 1.0))
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_2", "ideal_word = 31.2\nerror_c = 1.0\n")
    with pytest.raises(records.RecordError):
        records.trim_record(tmp_path)
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_2", trimmed("thirty", 30, 1.0))
    with pytest.raises(records.RecordError):
        records.trim_record(tmp_path)
    write_run(tmp_path, "temperature", "ss_000C_1v62_sample_2",
              trimmed(30.0, 30, 1.0).replace("mim_index_pct = 1.0\n", ""))
    with pytest.raises(records.RecordError, match="mim_index_pct"):
        records.trim_record(tmp_path)


# tester record
def logged_testers(errors, refusals=(), index=-2.0):
    text = "".join(f"error_c_tester_{tester}c = {error}\n" for tester, error in errors.items())
    return text + "".join(f"refused_tester_{tester}c = 1\n" for tester in refusals) + f"mim_index_pct = {index}\n"


def test_tester_record_worst_by_tester(tmp_path):
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_1", logged_testers({15: 1.25, 45: 3.5}))
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_2", logged_testers({15: 2.5, 45: 1.0}))
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_3", logged_testers({15: 0.5}, refusals=[45]))
    lines = records.tester_record(tmp_path)
    print("\n".join(lines))
    assert lines[0] == ("tt_027C_1v80: tester 15 degC, 3 samples, worst error 2.50 degC (sample 2), "
                        "0 above 3, refused 0")
    assert lines[1] == ("tt_027C_1v80: tester 45 degC, 2 samples, worst error 3.50 degC (sample 1), "
                        "1 above 3, refused 1")
    assert lines[2] == ("tt_027C_1v80: MIM index of the word-16 read, mean -2.00 %, sigma 0.00 %, "
                        "-2.00 to -2.00 %")


def test_tester_record_fails_without_a_tester_read(tmp_path):
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_1", "error_c = 1.0\n")
    with pytest.raises(records.RecordError):
        records.tester_record(tmp_path)
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_1", "error_c_tester_15c = garbled\n")
    with pytest.raises(records.RecordError):
        records.tester_record(tmp_path)
    write_run(tmp_path, "temperature", "tt_027C_1v80_sample_1", "error_c_tester_15c = 1.0\n")
    with pytest.raises(records.RecordError, match="mim_index_pct"):
        records.tester_record(tmp_path)


# process record
def test_process_record_reads_each_corner(tmp_path):
    write_run(tmp_path, "process_readout", "ss_027C_1v80_caphigh", "ideal_word = 24.5\nmim_index_pct = 15.25\n")
    write_run(tmp_path, "process_readout", "ff_027C_1v80_caplow", "ideal_word = 7.25\nmim_index_pct = -14.5\n")
    assert records.process_record(tmp_path) == [
        "ff_027C_1v80_caplow: MIM index -14.50 % (mim_low), ideal word 7.25",
        "ss_027C_1v80_caphigh: MIM index +15.25 % (mim_high), ideal word 24.50",
    ]


def test_process_record_fails_on_a_missing_index(tmp_path):
    write_run(tmp_path, "process_readout", "ss_027C_1v80_caphigh", "ideal_word = 24.5\n")
    with pytest.raises(records.RecordError):
        records.process_record(tmp_path)
