from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def cdu_result():
    """The differencing unit sized from the committed design file, once a session."""
    from hunt.sizer import cdu
    return cdu.size("designs/cdu/cdu.toml")


@pytest.fixture(scope="session")
def buffer_result():
    """The buffer sized from the committed design file, once a session."""
    from hunt.sizer import buffer
    return buffer.size("designs/buffer/buffer.toml")


@pytest.fixture(scope="session")
def biasgen_result():
    """The bias generator sized from the committed design file, once a session."""
    from hunt.sizer import biasgen
    return biasgen.size("designs/biasgen/biasgen.toml")
