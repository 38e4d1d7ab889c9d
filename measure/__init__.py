"""Measurements behind the snapina benches: ladder DNL, DC CMRR and residual offset."""
