# Profiles

# Candidates and overlay are points per axis, chosen so that no candidate, band midpoint
# or quarter point lands on an overlay coordinate (the deck suite checks every profile).
# The candidate slews are the critical-ramp lattice; candidate_loads, where given, sets
# the candidate loads apart from them.
profile ci    candidates 12 candidate_loads 8 overlay 8  audit 0 uniform 0
profile study candidates 17 overlay 64 audit 1 uniform 1
