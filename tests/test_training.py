# ==============================================================================
# test_training.py  Lane training on a measured model
# ==============================================================================
import numpy as np
import pytest

from benches import training
from model import slicers


def lane_model(raw):
    model = slicers.Slicers(seed=1)
    return {"sig": model.sig.tolist(), "levels": model.levels.tolist(), "raw": raw, "step": 4.8e-3,
            "strength": slicers.TRIM_STRENGTH, "trim_ratio": slicers.TRIM_RATIO, "seed": 1}


def test_training_finds_the_eye_centres(tmp_path):
    trained = training.train(tmp_path, lane_model([2e-3, -3e-3, 1e-3, 0.0, 4e-3, -1e-3]))
    codes = [trained["code"] >> (6 * kind) & 63 for kind in range(3)]
    assert trained["state"] == "RUN"
    assert np.all(np.abs(np.array(codes) - np.array(trained["centres"])) <= 1)
    assert np.all(np.abs(trained["residual_mv"]) <= 3.0)


def test_training_fails_beyond_the_trim_range(tmp_path):
    with pytest.raises(training.TrainingError, match="FAIL"):
        training.train(tmp_path, lane_model([0.0, 0.0, 0.0, 0.0, 0.2, 0.0]))


def test_training_fails_without_samples(tmp_path):
    model = lane_model([0.0] * 6)
    model["sig"] = model["sig"][:10]
    with pytest.raises(training.TrainingError):
        training.train(tmp_path, model)
