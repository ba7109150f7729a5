"""The proof bench (reference 000): rings of one twin cell, whose period gives one stage's
rise plus fall delay at transistor level, against OpenSTA on our scaled Liberty; the
threshold sensitivities of each stage's transistors (eq. 1); a planted device fault."""
