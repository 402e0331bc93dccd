"""Simulation set-up shared by the trim, the benches and the block decks"""
