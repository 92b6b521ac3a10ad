# drucfoabiquad

Power-gated 5 MHz universal biquad macro for IHP SG13G2.

Test command: `make test`.
