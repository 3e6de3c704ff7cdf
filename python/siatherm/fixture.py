# ============================================================================
# fixture.py: the front end's bench fixture for Python decks
# ============================================================================
# The decks Python writes share benches/afe_fixture.spice with the plain decks.
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def afe_fixture(vdd=None, vccd=None):
    """SPICE lines of the fixture, with the rails as .param lines when given."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd} vccd={vccd}")
    lines.append(f".include {os.path.join(ROOT, 'benches', 'afe_fixture.spice')}")
    return "\n".join(lines) + "\n"
