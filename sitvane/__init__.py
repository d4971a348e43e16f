"""Sitvane, a figure-of-merit sizer for the inductively degenerated cascode LNA."""
