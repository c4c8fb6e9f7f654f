"""Measurements on ngspice results for the paveclass benches.

Modules:
    rawfile   read (and, for tests, write) ngspice raw files
    spectrum  uniform resampling of a transient record, tone levels, sidebands
    cycles    cycle-by-cycle duty, swing and settle time of a switching waveform
    post      the post script run by sign-off after each bench
"""
