* Cref's wiring with no subcircuit line, so its top plate is unknown
Cw0 REF__label0xt1 VSS 2e-15
