# =============================================================================================
# test_carrysweep.py: codes and energies of the carry sweep
# =============================================================================================

import numpy
import pytest

from txdac import carrysweep, circuit, measure

LSB = measure.LSB_NOMINAL
DIGITAL = 1.2


def test_chunks_cover_every_carry_once_and_span_the_range():
    chunks = [carrysweep.chunk(index, 4) for index in range(4)]
    assert sorted(sum(chunks, [])) == carrysweep.CARRIES and len(carrysweep.CARRIES) == 63
    assert all(min(part) <= 15 and max(part) >= 239 for part in chunks)


@pytest.mark.parametrize("index, count", [(4, 4), (-1, 4), (0, 0)])
def test_a_chunk_that_does_not_exist_fails(index, count):
    with pytest.raises(measure.MeasureError):
        carrysweep.chunk(index, count)


def test_codes_step_each_carry_up_and_down():
    codes, steps = carrysweep.sweep_codes([3, 251])
    assert codes == [0, 0, 255, 255, 3, 4, 3, 251, 252, 251]
    assert steps == {3: (5, 6), 251: (8, 9)}


def test_a_code_that_is_no_carry_fails():
    with pytest.raises(measure.MeasureError, match="not the lower code"):
        carrysweep.sweep_codes([4])


def synthetic(run, glitch_at=None, area=0.1e-12, width=100e-12):
    """Columns of a perfect converter whose output follows each capture 200 ps later, with a
    triangular glitch of the given area (V s) on one step."""
    time = numpy.arange(0.0, run.stop + 1e-12, 2e-12)
    codes = [run.codes[0]] * run.reset_periods + [run.codes[index % len(run.codes)] for index in range(run.periods)]
    # ck0 falls 0.6 ns after each rising pin edge
    phase = numpy.mod(time - circuit.FIRST_EDGE - 0.6e-9, circuit.PERIOD)
    ck0 = numpy.where(phase < circuit.PERIOD / 2, 0.0, DIGITAL)
    level = numpy.full(time.size, (codes[0] - measure.MIDSCALE) * LSB)
    for index in range(run.periods):
        change = run.edge(index) + circuit.PERIOD + 0.6e-9 + 0.2e-9
        level[time >= change] = (run.codes[index % len(run.codes)] - measure.MIDSCALE) * LSB
    if glitch_at is not None:
        start = run.edge(glitch_at) + circuit.PERIOD + 0.6e-9 + 0.3e-9
        height = 2 * area / width
        inside = (time >= start) & (time <= start + width)
        level[inside] += height * (1 - numpy.abs(time[inside] - start - width / 2) / (width / 2))
    return {"time": time, "outp": -level / 2, "outn": level / 2, "xdut.ck0": ck0}


@pytest.mark.parametrize("carry, step", [(3, 0), (251, 1)])
def test_energy_of_a_known_glitch_lands_on_its_carry(carry, step):
    carries = [3, 251]
    run = carrysweep.sweep_run(16, carries)
    _, steps = carrysweep.sweep_codes(carries)
    found = carrysweep.energies(run, synthetic(run, glitch_at=steps[carry][step]), carries, DIGITAL)
    other = 251 if carry == 3 else 3
    assert found[carry] == pytest.approx(0.1, abs=0.005)
    assert found[other] < 0.005


def test_a_run_without_its_tree_clock_fails():
    carries = [3]
    run = carrysweep.sweep_run(16, carries)
    columns = synthetic(run)
    columns["xdut.ck0"] = numpy.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        carrysweep.energies(run, columns, carries, DIGITAL)


def test_collect_fails_on_a_missing_carry(tmp_path):
    for index in range(2):
        folder = tmp_path / "spec" / f"carry_sweep_{index}" / "tt_1v20_27C"
        folder.mkdir(parents=True)
        lines = [f"energy_{carry}_{carry + 1}_pvs = 0.5" for carry in carrysweep.chunk(index, 2)]
        (folder / "command.log").write_text("\n".join(lines[:-1] if index else lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no energy for carries"):
        carrysweep.collect(tmp_path, 2, "tt_1v20_27C")
