"""Measurement and tester code of the dawnreadout column readout channel."""
