"""Shared test fixtures"""

import pytest


@pytest.fixture
def say(capsys):
    def emit(text):
        with capsys.disabled():
            print(f"  {text}", flush=True)

    return emit
