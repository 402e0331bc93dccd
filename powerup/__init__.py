"""Operating points of the channel started from a simulated power-up"""
