* ============================================================================
* stub_comparator.spice    Ideal comparator with a set offset, for tests
* ============================================================================
* OUT is high when INP exceeds INN by more than the offset parameter.
.subckt etamir_comparator AVDD VSS INP INN STROBE OUT EN offset=0
BOUT OUT VSS V = (V(INP) - V(INN) - offset > 0) ? V(AVDD) : 0
.ends etamir_comparator
