"""Views of kr_miller and its arrays for the level above"""
