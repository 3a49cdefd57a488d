"""Netlists: the xschem mapping to a kit and the reduction of extracted netlists."""
