"""Behavioural model of the two interleaved channels, fitted to transistor runs."""
