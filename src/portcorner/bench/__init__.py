"""The proof bench ("Homogeneous Ring Oscillator with Staggered Layout for Delay Variability
Characterization", sections 2.1-2.3): rings of one twin cell, whose period gives one stage's
rise plus fall delay at transistor level, against OpenSTA on our scaled Liberty; the
threshold sensitivities of each stage's transistors (eq. 1); a planted device fault."""
