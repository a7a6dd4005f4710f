import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
CASES = os.path.join(ROOT, "tests", "cases")


def load_case(name):
    data = np.loadtxt(os.path.join(CASES, name + ".csv"), delimiter=",", skiprows=2)
    return data[:, 0], data[:, 1]


@pytest.fixture(scope="session")
def answers():
    with open(os.path.join(CASES, "answers.json")) as f:
        return json.load(f)
