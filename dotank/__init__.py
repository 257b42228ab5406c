"""dotank: a reference LC DCO on IHP SG13G2, with labs that re-prove it."""
