"""Bench wall times from signoff's run folders."""

import os

import pytest

from measure.wall_times import DEFAULT_MINUTES, bench_minutes, longest, main, report, run_seconds

CONFIG = """
include = "signoff/cinta.limits.toml"
[[bench]]
name = "calgain"
deck = "benches/calgain.sp"
minutes = 30
[[bench]]
name = "model"
command = "python3 -m model.bench"
minutes = 10
[[bench]]
name = "trim"
deck = "benches/trim.sp"
"""


def make_run(folder, launch, start, end, post=None):
    """A run folder whose launch file and logs carry the given times."""
    folder.mkdir(parents=True)
    files = [(folder / launch, start), (folder / launch.removesuffix(".cmd"), end)]
    if post is not None:
        files.append((folder / "post.log", post))
    for path, when in files:
        path.write_text("x\n")
        os.utime(path, (when, when))


@pytest.fixture
def project(tmp_path):
    config = tmp_path / "cinta.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "build" / "cinta" / "spec"
    make_run(spec / "calgain" / "tt", "run.log.cmd", 1000, 1200, post=1202)
    make_run(spec / "calgain" / "ff_cold", "run.log.cmd", 1000, 1242)
    make_run(spec / "model" / "ss_hot", "command.log.cmd", 1000, 1250)
    make_run(spec / "trim" / "tt", "run.log.cmd", 1000, 1031)
    return config, tmp_path / "build"


def test_default_time_out_is_signoffs(project):
    config, _ = project
    assert bench_minutes(config) == {"calgain": 30, "model": 10, "trim": DEFAULT_MINUTES}


def test_post_script_counts_to_the_end(tmp_path):
    make_run(tmp_path / "run", "run.log.cmd", 100, 150, post=160)
    assert run_seconds(tmp_path / "run") == pytest.approx(60)


def test_longest_run_in_either_order():
    runs = [("calgain", "tt", 202.0), ("calgain", "ff_cold", 242.0)]
    assert longest(runs) == {"calgain": (242.0, "ff_cold", 2)}
    assert longest(runs[::-1]) == {"calgain": (242.0, "ff_cold", 2)}


def test_known_report(project):
    config, build = project
    lines, above = report(config, build)
    assert lines == [
        "wall time: cinta model 250 s at ss_hot, 42% of 10 min (1 run)  above a third",
        "wall time: cinta calgain 242 s at ff_cold, 13% of 30 min (2 runs)",
        "wall time: cinta trim 31 s at tt, 2% of 30 min (1 run)",
    ]
    assert above


def test_run_without_its_log_fails(project):
    config, build = project
    (build / "cinta" / "spec" / "trim" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError, match="run.log is missing"):
        report(config, build)


def test_bench_not_in_the_configuration_fails(project):
    config, build = project
    make_run(build / "cinta" / "spec" / "noise" / "ss_hot", "run.log.cmd", 0, 14)
    with pytest.raises(ValueError, match="no \\[\\[bench\\]\\] named noise"):
        report(config, build)


def test_missing_run_folder_fails(tmp_path, project):
    config, _ = project
    with pytest.raises(SystemExit, match="spec is missing"):
        main([str(config), "--build", str(tmp_path / "nowhere")])
