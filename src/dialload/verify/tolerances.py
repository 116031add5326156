"""Every bound the checks use, in one place, each with its reason. A bound is never
widened to pass; a wider one needs a measured reason written here and in the report."""

# Median |relative error| per cell and table kind against the shipped NLDM tables:
# the request's bounds (extracted netlists carry the parasitics the shipped tables saw;
# plain netlists do not, hence the wider bound).
SHIPPED_MEDIAN = {"extracted": 0.10, "plain": 0.25}

# Worst |relative error| against fresh transistor-level runs at points no table saw.
PLAYBACK_WORST = 0.05

# Worst |relative error| of a whole timed path, OpenSTA against ngspice.
PATH_WORST = 0.10
