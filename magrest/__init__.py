"""Magrest incremental ADC: the decoder of the transistor-level runs."""
