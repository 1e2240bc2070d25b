"""Error-and-noise model of needle-guard"""
