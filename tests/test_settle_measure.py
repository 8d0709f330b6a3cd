# ---------------------------------------------------------------------------
# test_settle_measure.py   Tests of the settle bench figures
# ---------------------------------------------------------------------------

import pytest

from scripts import measure

LSB = 10e-6 / 128


def ideal(name):
    code, current = measure.SETTLE_REFERENCES.get(name, measure.SETTLE_START)
    return current * code / 128


def write_settle(folder, errors=None, references=None, fallbacks=None):
    """Bench outputs of an ideal core at +20 uA, with reading errors in LSB."""
    errors = errors or {}
    fallbacks = fallbacks or {}
    names = ["start"] + list(measure.SETTLE_REFERENCES) if references is None else references
    with open(folder / "settle_refs.txt", "w") as handle:
        handle.write("reference iout fallbacks\n")
        for name in names:
            handle.write(f"{name} {ideal(name):.12e} {fallbacks.get(name, 0)}\n")
    with open(folder / "settle_steps.txt", "w") as handle:
        handle.write("step iout\n")
        for step, (kind, target) in measure.SETTLE_STEPS.items():
            handle.write(f"{step} {ideal(target) + errors.get(step, 0.0) * LSB:.12e}\n")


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


def test_each_reading_is_held_to_its_own_code(tmp_path, capsys):
    write_settle(tmp_path)
    with open(tmp_path / "settle_steps.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "settle_steps.txt", "w") as handle:
        for line in lines:
            if line.startswith("carry_up "):
                line = f"carry_up {ideal('code63'):.12e}\n"
            handle.write(line)
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["settle_magnitude_lsb"] == pytest.approx(20e-6 / 128 / LSB, rel=1e-6)


def test_sign_reading_is_held_to_the_negative_code(tmp_path, capsys):
    write_settle(tmp_path, {"sign_down": 2 * 127 * 20e-6 / 128 / LSB})
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["settle_code_lsb"] == pytest.approx(2 * 127 * 20e-6 / 128 / LSB, rel=1e-6)


def test_fallback_op_fails(tmp_path):
    write_settle(tmp_path, fallbacks={"code0": 3})
    with pytest.raises(measure.MeasureError, match="code0 fell back"):
        measure.bench_settle(str(tmp_path))


def test_full_scale_reference_at_code_zero_fails(tmp_path):
    write_settle(tmp_path)
    with open(tmp_path / "settle_refs.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "settle_refs.txt", "w") as handle:
        for line in lines:
            handle.write("code0 1.95e-05 0\n" if line.startswith("code0 ") else line)
    with pytest.raises(measure.MeasureError, match="code0 reads 19.500 uA"):
        measure.bench_settle(str(tmp_path))


def test_gain_error_of_a_mismatched_core_is_accepted(tmp_path, capsys):
    write_settle(tmp_path)
    with open(tmp_path / "settle_refs.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "settle_refs.txt", "w") as handle:
        for line in lines:
            handle.write(f"input {ideal('input') - 1.2e-6:.12e} 0\n" if line.startswith("input ") else line)
    measure.bench_settle(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["settle_input_lsb"] == pytest.approx(1.2e-6 / LSB, rel=1e-6)


def test_reference_of_the_wrong_sign_fails(tmp_path):
    write_settle(tmp_path)
    with open(tmp_path / "settle_refs.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "settle_refs.txt", "w") as handle:
        for line in lines:
            handle.write(f"sign {-ideal('sign'):.12e} 0\n" if line.startswith("sign ") else line)
    with pytest.raises(measure.MeasureError, match="not the op of code -127"):
        measure.bench_settle(str(tmp_path))


def test_missing_reference_fails(tmp_path):
    write_settle(tmp_path, references=["start", "code127", "code64", "code63", "code1", "code0", "sign"])
    with pytest.raises(measure.MeasureError, match="input"):
        measure.bench_settle(str(tmp_path))


def test_garbled_reference_fails(tmp_path):
    write_settle(tmp_path)
    with open(tmp_path / "settle_refs.txt", "a") as handle:
        handle.write("code64 nan 0\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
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
