"""Dummy-matrix model of kr_miller arrays and the studies that use it"""
