"""diffvoter: a standard-cell library of majority voters for IHP SG13G2."""
