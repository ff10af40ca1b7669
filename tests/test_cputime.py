"""CPU table from run logs with known times."""

import pytest

from renflux import cputime


def write_log(folder, bench, point, name, text):
    path = folder / "spec" / bench / point / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_times_by_bench(tmp_path, capsys):
    print("two efficiency runs, one trim run, one clamp run and one model run")
    write_log(tmp_path, "efficiency", "tt_rrec_12k", "run.log",
              "Doing analysis\nTotal analysis time (seconds) = 3.5\nmore\nTotal analysis time (seconds) = 16.25\n")
    write_log(tmp_path, "efficiency", "fast_rrec_9k", "run.log", "Total analysis time (seconds) = 20.75\n")
    write_log(tmp_path, "trim", "tt_seed_1", "command.log",
              "trim: comparator 1 code  8 trips\ntrim: ngspice used 11.0 s of CPU\n")
    write_log(tmp_path, "model", "tt", "command.log",
              "model: switch 64.74 Ohm\nmodel: ngspice used 352.5 s of CPU\n")
    write_log(tmp_path, "clamp", "tt_sample_2", "command.log",
              "clamp: code 13 onset 1.7164 V\nclamp: ngspice used 6.4 s of CPU\n")
    times = cputime.bench_times(tmp_path)
    assert times["model"] == [352.5]
    assert times["clamp"] == [6.4]
    assert times["trim"] == [11.0]
    assert sorted(times["efficiency"]) == [16.25, 20.75]
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    efficiency = [line for line in lines if line.startswith("efficiency")][0].split()
    assert efficiency[1:] == ["2", "18.5", "20.8", "37.0"]
    assert lines[-1].split() == ["all", "5", "406.9"]


def test_missing_or_garbled_time_fails(tmp_path, capsys):
    print("a run without its time fails, and so does a folder without runs")
    assert cputime.main([str(tmp_path)]) != 0
    write_log(tmp_path, "startup", "tt_rrec_12k", "run.log", "Total analysis time (seconds) = \n")
    with pytest.raises(cputime.TimeError):
        cputime.bench_times(tmp_path)
    assert cputime.main([str(tmp_path / "absent")]) != 0
