"""cicala: sizing, layout and sign-off of inductively peaked TIAs on IHP SG13G2."""
