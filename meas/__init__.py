"""Measurements of thetamix from ngspice raw files and Touchstone files."""
