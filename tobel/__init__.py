"""Measurement, decoding and modelling code of the Tobel-Therm temperature sensor."""
