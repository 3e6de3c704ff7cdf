"""Siatherm: extraction of the specification's figures, the ZTC sweep, the nominal transfer and the trim."""
