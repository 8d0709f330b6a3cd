# ---------------------------------------------------------------------------
# test_settle_measure.py   Tests of the settle bench figures
# ---------------------------------------------------------------------------

import pytest

from scripts import measure

LSB = 10e-6 / 128
GAIN = 20e-6 / 128


def write_settle(folder, errors=None, sweep_codes=range(128), states=(1, 2)):
    """Bench outputs of an ideal core at +20 uA, with reading errors in LSB."""
    errors = errors or {}
    settled = {"state1": -127 * GAIN, "state2": -127 * GAIN}
    with open(folder / "settle_sweep.txt", "w") as handle:
        handle.write("code iout\n")
        for code in sweep_codes:
            handle.write(f"{code} {code * GAIN:.12e}\n")
    with open(folder / "settle_steps.txt", "w") as handle:
        handle.write("step iout\n")
        for step, (kind, target) in measure.SETTLE_STEPS.items():
            value = target * GAIN if isinstance(target, int) else settled[target]
            handle.write(f"{step} {value + errors.get(step, 0.0) * LSB:.12e}\n")
    for index in states:
        with open(folder / f"settle_state{index}.txt", "w") as handle:
            handle.write(f"state iout\n{index} {-127 * GAIN:.12e}\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_settled_core_reads_zero(tmp_path, capsys):
    write_settle(tmp_path)
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values == pytest.approx({"settle_magnitude_lsb": 0, "settle_code_lsb": 0,
                                    "settle_input_lsb": 0}, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_step_of_each_kind(tmp_path, capsys, first, second):
    write_settle(tmp_path, {"carry_up": first, "to_zero": -second, "sign_down": 2.0,
                            "input_up": -0.7})
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["settle_magnitude_lsb"] == pytest.approx(max(first, second), rel=1e-6)
    assert values["settle_code_lsb"] == pytest.approx(2.0, rel=1e-6)
    assert values["settle_input_lsb"] == pytest.approx(0.7, rel=1e-6)


def test_sign_reading_is_held_to_the_negative_code(tmp_path, capsys):
    write_settle(tmp_path)
    with open(tmp_path / "settle_state1.txt", "w") as handle:
        handle.write(f"state iout\n1 {127 * GAIN:.12e}\n")
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["settle_code_lsb"] == pytest.approx(2 * 127 * GAIN / LSB, rel=1e-6)


def test_missing_code_in_sweep_fails(tmp_path):
    write_settle(tmp_path, sweep_codes=range(100, 128))
    with pytest.raises(measure.MeasureError, match="code 63"):
        measure.bench_settle(str(tmp_path))


def test_missing_state_fails(tmp_path):
    write_settle(tmp_path, states=(1,))
    with pytest.raises(measure.MeasureError, match="settle_state2"):
        measure.bench_settle(str(tmp_path))


def test_garbled_reading_fails(tmp_path):
    write_settle(tmp_path)
    with open(tmp_path / "settle_steps.txt", "a") as handle:
        handle.write("carry_up nan\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_settle(str(tmp_path))


def test_missing_reading_fails(tmp_path):
    write_settle(tmp_path)
    with open(tmp_path / "settle_steps.txt") as handle:
        lines = [line for line in handle if not line.startswith("input_up")]
    with open(tmp_path / "settle_steps.txt", "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError, match="input_up"):
        measure.bench_settle(str(tmp_path))
