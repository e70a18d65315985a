"""Measurements on ngspice transients of the frecon mesh."""
