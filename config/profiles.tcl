# Profiles

# Candidates and overlay are points per axis, chosen so that no candidate, band midpoint
# or quarter point lands on an overlay coordinate (the deck suite checks every profile)
profile ci    candidates 12 overlay 8  audit 0 uniform 0
profile study candidates 17 overlay 64 audit 1 uniform 1
