"""Bench harness of rampart-quad: builds, runs and measures the ngspice decks of benches/."""
