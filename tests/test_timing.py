"""The model's timing constants against the RST waveforms and sample instants of the decks."""

import math
import re
from pathlib import Path

import pytest

from yelmir import measure, model

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NUMBER = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![a-z])", re.IGNORECASE)
SCALE = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
EDGE_GAP = 5e-9


def value(text, **names):
    """A SPICE number or brace expression, with unit suffixes and the given parameters."""
    text = text.strip().strip("{}").replace("$", "")
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE[(match.group(2) or "").lower() or None]), text)
    return float(eval(python, {"__builtins__": {}}, names))


def deck(name):
    return (BENCHES / name).read_text()


def reset_pulse(text, **names):
    """RST's pulse as (delay, fall, width, period), with width the time spent low."""
    match = re.search(r"^Vrst\s+\S+\s+\S+.*?pulse\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    assert match, "no RST pulse"
    fields = match.group(1).split()
    delay, _, fall, width, period = (value(field, **names) for field in fields[2:7])
    return delay, fall, width, period


def integration(pulse, sample):
    """Start and end of the integration that holds sample: the middle of RST's fall and its next rise."""
    delay, fall, width, period = pulse
    cycle = math.floor((sample - delay) / period)
    start = delay + cycle * period + fall / 2
    rise = delay + cycle * period + fall + width
    return start, rise


def sample_instants(text):
    return [value(at) for at in re.findall(r"^\s*meas tran out_\w+ find v\(out\) at=(\S+)", text, re.MULTILINE)]


def test_the_channel_samples_where_the_model_does():
    text = deck("channel.sp")
    pulse = reset_pulse(text)
    samples = sample_instants(text)
    assert len(samples) == 4
    assert samples == pytest.approx([model.SAMPLE_TIME] * 4, abs=1e-12)
    start, rise = integration(pulse, model.SAMPLE_TIME)
    assert start == pytest.approx(model.INTEGRATION_START, abs=1e-12)
    assert 0 < rise - model.SAMPLE_TIME <= EDGE_GAP
    assert pulse[3] == pytest.approx(model.CLOCK_PERIOD)
    stops = [value(stop) for stop in re.findall(r"^\s*tran \S+ (\S+)", text, re.MULTILINE)]
    assert min(stops) > model.SAMPLE_TIME


def test_the_output_noise_bench_integrates_as_long_as_the_channel():
    text = deck("output_noise.sp")
    samples = sample_instants(text)
    assert samples
    for sample in samples:
        start, rise = integration(reset_pulse(text), sample)
        assert sample - start == pytest.approx(model.CHANNEL_TIME, abs=1e-12)
        assert 0 < rise - sample <= EDGE_GAP
    # The sinc weight takes the nominal 2 us.
    assert measure.INTEGRATION_TIME == pytest.approx(model.CHANNEL_TIME, rel=1e-3)


def test_the_integrator_runs_sample_their_own_second_integration():
    text = deck("model/integrator_lengths.sp")
    lengths = [value(word) for word in re.search(r"^\s*foreach length (.+)$", text, re.MULTILINE).group(1).split()]
    instants = dict(re.findall(r"^\s*let (start|sample|before|stop) = (.+)$", text, re.MULTILINE))
    assert set(instants) == {"start", "sample", "before", "stop"}
    assert len(lengths) >= 2
    for length in lengths:
        # lengths far from the channel's, so that the fit sees the channel's length only in its check
        assert abs(length - model.CHANNEL_TIME) >= 0.5e-6
        start = value(instants["start"], length=length)
        sample = value(instants["sample"], length=length)
        before = value(instants["before"], length=length)
        stop = value(instants["stop"].replace("sample", repr(sample)))
        pulse = reset_pulse(text, length=length, vdd=1.8)
        assert pulse[2] == pytest.approx(length)
        edge, rise = integration(pulse, sample)
        assert edge == pytest.approx(start, abs=1e-12)
        assert (sample - pulse[0]) // pulse[3] == 1
        assert 0 < rise - sample <= EDGE_GAP
        assert 0 < start - before <= 50e-9
        assert stop > sample
