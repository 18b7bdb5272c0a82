"""Delta-sigma loop model"""
