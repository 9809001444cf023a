from insetcells.cells import CapBank, CsInv, DiffPair, GuardRing, MimCap, RingCell, write_views
