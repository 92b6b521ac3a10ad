import pytest

from measure.reader import MeasureError
from trim import offset


class FakeCircuit:
    """Offsets as straight lines of the codes, with a sign mirror that gains a little, as the bench sees them."""

    def __init__(self, lp0, br0, lp_step=7.5, br_step=-5.5, mirror=1.02, coupling=-0.38):
        self.lp0, self.br0 = lp0, br0
        self.lp_step, self.br_step, self.mirror, self.coupling = lp_step, br_step, mirror, coupling
        self.runs = 0
        self.retries = 0

    def lp(self, code):
        return self.lp0 + code * self.lp_step * (self.mirror if code < 0 else 1)

    def br(self, lp_code, br_code):
        return (self.br0 + self.coupling * (self.lp(lp_code) - self.lp0)
                + br_code * self.br_step * (self.mirror if br_code < 0 else 1))

    def __call__(self, name, pairs):
        self.runs += 1
        return [{"lp": self.lp(lp), "br": self.br(lp, br), "bp": 1.0, "hp": 0.0} for lp, br in pairs]


@pytest.mark.parametrize("lp0, br0", [(7.9, -8.0), (36.2, -17.1), (-27.1, 5.1), (95.0, -60.0), (-110.0, 80.0)])
def test_search_leaves_both_offsets_within_half_a_step(lp0, br0):
    circuit = FakeCircuit(lp0, br0)
    results = offset.search(circuit)
    assert abs(results["lp_offset_trim_mv"]) <= 0.5 * 7.5 * 1.02 + 1e-9
    assert abs(results["br_offset_trim_mv"]) <= 0.5 * 5.5 * 1.02 + 1e-9
    assert results["offset_prediction_error_mv"] < 1e-9
    assert results["offset_runs"] == 2


def test_weights_read_both_slopes_and_the_coupling():
    circuit = FakeCircuit(10.0, -3.0)
    weight = offset.Weights(circuit("weights", offset.PROBES))
    assert weight.lp_slope[1] == pytest.approx(7.5)
    assert weight.lp_slope[-1] == pytest.approx(7.5 * 1.02)
    assert weight.br_slope[-1] == pytest.approx(-5.5 * 1.02)
    assert weight.coupling == pytest.approx(-0.38)
    assert weight.br(-3, 4) == pytest.approx(circuit.br(-3, 4))


def test_a_code_beyond_the_range_is_refused():
    with pytest.raises(MeasureError):
        offset.bits(16)
    with pytest.raises(MeasureError):
        offset.bits(-17)


class StoppedOnce(offset.Plateaus):
    """Plateaus whose first run of each transient stops as ngspice's timestep control stops it."""

    def __init__(self, folder, stop_text):
        super().__init__(folder, "header.spice", "cells.spice")
        self.stop_text = stop_text
        self.lags = []

    def run(self, name, pairs, br_lag):
        self.lags.append(br_lag)
        if len(self.lags) == 1:
            (self.folder / f"{name}.log").write_text(self.stop_text)
            raise MeasureError(f"{name}.sp: ngspice exited with 1, see {name}.log")
        return [{"lp": 0.0, "br": 0.0, "bp": 0.0, "hp": 0.0} for _ in pairs]


def test_a_run_stopped_by_the_timestep_is_taken_again_with_br_after_lp(tmp_path):
    plateaus = StoppedOnce(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1.01482e-06\n")
    plateaus("trimmed", [(0, 0), (-12, -2)])
    assert plateaus.lags == [0.0, offset.RETRY_BR_LAG_S]
    assert plateaus.retries == 1
    assert (tmp_path / "trimmed_first.log").is_file()


def test_any_other_failure_is_not_taken_again(tmp_path):
    plateaus = StoppedOnce(tmp_path, "Error: no such vector lp\n")
    with pytest.raises(MeasureError):
        plateaus("trimmed", [(0, 0), (-12, -2)])
    assert plateaus.lags == [0.0]
