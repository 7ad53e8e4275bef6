# ============================================================================
# bench_common.py   Former home of the bench helpers, now in sunquad.spice
# ============================================================================

# Kept for the benches that still import from here; new code imports
# sunquad.spice.
from sunquad.spice import (SPICEINIT, BenchError, corner_header,  # noqa: F401
                           netlist_include, run_deck, supply_voltage)
