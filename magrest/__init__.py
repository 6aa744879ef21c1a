"""Magrest incremental ADC: decoder and helpers for the transistor-level benches."""
