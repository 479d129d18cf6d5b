"""Naplait: generated and sized cells for IHP SG13G2."""
