from insetcells.cells import DiffPair, GuardRing, RingCell, write_views
