"""Synthetic tables with round numbers for the model's known-answer tests."""

from model.tables import Tables

PERIOD_533 = 1e6 / 533.0


def straight_tables(tau=(100.0, 110.0, 120.0, 130.0, 140.0, 150.0, 160.0, 170.0), fixed=400.0, step=8.0,
                    offset=0.0, metastable=0.0, latency=4, threshold=1.067, fine=None):
    """Taps tau apart from tau at TAP1, a fixed path, and fine steps of step ps."""
    return Tables(corner="tt", band_taps_ps=[[t * (k + 1) for k in range(16)] for t in tau], fixed_ps=fixed,
                  fine_ps=list(fine) if fine is not None else [step * code for code in range(32)],
                  bandchk_threshold_t=threshold, detector_offset_ps=offset, metastable_ps=metastable,
                  latency_cycles=latency, source="synthetic tables for tests")
