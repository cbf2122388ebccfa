"""Metastability characterisation of the SG13G2 sequential cells."""
