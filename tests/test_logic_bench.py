"""Tests of the calibration logic bench and its case lists."""

import pytest

from snica import logic_bench, logic_cases
from snica.logic_bench import BenchError

RUN = """probe null_code 63.75000 uv_per_code 20.00000
start threshold_+063.4
strobe 0 code 64 half 1 cmp 0
case threshold_+063.4 det_uv -7.0000 position 63.4000 code 63 done_us 552.500 kept 1 reset_held 1 flips 0 strobes 24
reset samples 353 unknowns 2
unknown clock at 2.501 us code xxxxxxx half 0 strobe 0 done 0
end of bench
benches/logic_bench.sv:232: $finish called at 880000000 (1ps)
"""


def case(**changes):
    result = {"name": "c", "det_uv": 0.0, "position": 63.4, "code": 63, "done_us": 552.5,
              "kept": True, "reset_held": True, "flips": 0, "strobes": 24}
    result.update(changes)
    return result


def test_parse_reads_every_line():
    result = logic_bench.parse(RUN)
    print(f"parsed {len(result['cases'])} case, probe {result['probe']}")
    assert result["probe"] == (63.75, 20.0)
    assert result["reset"] == (353, 2)
    assert result["cases"][0]["code"] == 63
    assert result["cases"][0]["position"] == pytest.approx(63.4)
    assert result["cases"][0]["done_us"] == pytest.approx(552.5)


@pytest.mark.parametrize("text", [
    RUN.replace("end of bench\n", ""),
    RUN + "VCD warning: something unexpected\n",
    RUN.replace("done_us 552.500", "done_us 55x.5"),
    RUN.replace("done_us 552.500", "done_us nan"),
    "",
])
def test_parse_rejects_garbled_runs(text):
    with pytest.raises(BenchError):
        logic_bench.parse(text)


def test_best_code_rounds_on_both_sides_of_a_threshold():
    assert logic_bench.best_code(63.4) == 63
    assert logic_bench.best_code(63.6) == 64
    assert logic_bench.best_code(-0.6) == 0
    assert logic_bench.best_code(-30.0) == 0
    assert logic_bench.best_code(127.6) == 127
    assert logic_bench.best_code(200.0) == 127
    assert logic_bench.best_code(17.51) == 18
    assert logic_bench.best_code(17.49) == 17


def test_case_passes_only_with_the_best_code_in_time():
    assert logic_bench.case_failures(case()) == []
    assert logic_bench.case_failures(case(code=64))
    assert logic_bench.case_failures(case(code=62))
    assert logic_bench.case_failures(case(done_us=600.5))
    assert logic_bench.case_failures(case(done_us=-1.0))
    assert logic_bench.case_failures(case(kept=False))
    assert logic_bench.case_failures(case(reset_held=False))
    assert logic_bench.case_failures(case(done_us=600.0)) == []


def test_residual_sign_and_scale():
    assert logic_bench.residual_uv(case(position=63.4, code=63), 20.0) == pytest.approx(8.0)
    assert logic_bench.residual_uv(case(position=61.0, code=63), 21.0) == pytest.approx(-42.0)


def test_share_counts_both_signs():
    parts = [{"residual_uv": value} for value in (29.9, -29.9, 30.1, -45.0)]
    assert logic_bench.share_inside(parts) == pytest.approx(50.0)
    assert logic_bench.share_inside(list(reversed(parts))) == pytest.approx(50.0)


def test_parameter_files(tmp_path):
    good = tmp_path / "good.params"
    good.write_text("# corner\nlp_f0 16500\ntrim_zero_uv -12.5\n")
    values = logic_bench.read_parameters(good)
    assert values == {"lp_f0": "16500", "trim_zero_uv": "-12.5"}
    bad = tmp_path / "bad.params"
    bad.write_text("lp_f0\n")
    with pytest.raises(BenchError):
        logic_bench.read_parameters(bad)
    bad.write_text("lp_f0 fast\n")
    with pytest.raises(BenchError):
        logic_bench.read_parameters(bad)
    with pytest.raises(BenchError):
        logic_bench.read_parameters(tmp_path / "missing.params")


def test_case_tables(tmp_path):
    table = tmp_path / "parts.txt"
    table.write_text("# part value\npart_0 1.5\n")
    assert logic_bench.read_table(table, 2) == [["part_0", "1.5"]]
    with pytest.raises(BenchError):
        logic_bench.read_table(table, 4)
    with pytest.raises(BenchError):
        logic_bench.read_table(tmp_path / "missing.txt", 2)


def test_committed_case_lists_match_their_generator():
    print("comparing the committed case lists with a fresh generation")
    assert logic_cases.CASES.read_text() == "\n".join(logic_cases.case_lines()) + "\n"
    assert logic_cases.TRIM_PARTS.read_text() == "\n".join(logic_cases.trim_part_lines()) + "\n"
    assert logic_cases.NOISE_PARTS.read_text() == "\n".join(logic_cases.noise_part_lines()) + "\n"


def test_cases_cover_both_signs_and_every_threshold():
    positions = logic_cases.threshold_positions()
    assert len(positions) == 2 * 129
    assert min(positions) < 0.0 and max(positions) > 127.0
    assert 63.4 in positions and 63.6 in positions
    names = [line.split()[0] for line in logic_cases.case_lines()[1:]]
    assert len(names) == len(set(names))
    flipped = {int(line.split()[5]) for line in logic_cases.case_lines()[1:]}
    assert flipped == set(range(-1, logic_cases.STROBES))


def test_trial_thresholds_follow_the_search():
    assert logic_cases.trial_thresholds(63.4) == [63.5, 31.5, 47.5, 55.5]
    assert logic_cases.trial_thresholds(100.0) == [63.5, 95.5, 111.5, 103.5]


def test_missing_source_fails(tmp_path):
    bench = logic_bench.Bench(tmp_path, model=tmp_path / "missing.sv", jobs=1)
    with pytest.raises(BenchError):
        bench.compile()


def test_icarus_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module snica_model(; endmodule\n")
    bench = logic_bench.Bench(tmp_path, model=broken, jobs=1)
    with pytest.raises(BenchError):
        bench.compile()


def test_reset_and_one_case_on_the_model(tmp_path):
    bench = logic_bench.Bench(tmp_path, jobs=1)
    bench.compile()
    print("running the reset test")
    reset = bench.run("reset", ["+reset_test"])["reset"]
    assert reset[0] > 300 and reset[1] == 0
    print("running one case around the model")
    probe = bench.probe("probe", logic_bench.MODEL_PARAMETERS)
    assert probe[1] == pytest.approx(20.0, rel=0.1)
    cases = tmp_path / "cases.txt"
    cases.write_text("one position 70.4 0 0 -1\n")
    result = bench.run_cases("one", cases, probe, [f"+model_params={logic_bench.MODEL_PARAMETERS}"])
    assert result[0]["code"] == 70
    assert logic_bench.case_failures(result[0]) == []


def test_noise_summary_separates_parts_beyond_the_range():
    from snica import cal_noise
    parts = [
        {"name": "a", "position": 60.2, "code": 60, "residual_uv": 4.0, "done_us": 552.5,
         "det_uv": 0.0, "comparator_offset_mv": 0.0, "seed": 1},
        {"name": "b", "position": 61.9, "code": 60, "residual_uv": 38.0, "done_us": 552.5,
         "det_uv": 0.0, "comparator_offset_mv": 0.0, "seed": 2},
        {"name": "c", "position": -5.4, "code": 0, "residual_uv": -110.0, "done_us": 552.5,
         "det_uv": 0.0, "comparator_offset_mv": 0.0, "seed": 3},
    ]
    share, lines = cal_noise.summary_lines("slow", parts)
    print("\n".join(lines))
    assert share == pytest.approx(100.0 / 3)
    assert "1 beyond the trim range" in lines[0]
    assert "worst of the others 38.0 uV (b)" in lines[0]
    assert len(lines) == 3
