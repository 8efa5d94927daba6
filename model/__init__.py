"""Behavioural model of Plasar from its extracted capacitances and the front end's figures."""
