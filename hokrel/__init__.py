"""Hokrel SRAM macro: stimulus, measurements and model fitting."""
