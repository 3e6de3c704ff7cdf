# ============================================================================
# fixture.py: the front end's bench fixture for Python decks
# ============================================================================
"""The decks that Python writes (the nominal transfer, the trim bench) use the same fixture as
the plain decks, benches/afe_fixture.spice: rails, VREFADC and static pins through real source
impedances, RSEL 4 and TRIM 32, and VTEMP loaded by sar_limiter and the array."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def afe_fixture(vdd=None, vccd=None):
    """SPICE lines: the fixture, with .param lines for the rails where they are given as numbers."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd} vccd={vccd}")
    lines.append(f".include {os.path.join(ROOT, 'benches', 'afe_fixture.spice')}")
    return "\n".join(lines) + "\n"
