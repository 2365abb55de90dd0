"""Level-shifter and isolation row cells for IHP SG13G2."""
