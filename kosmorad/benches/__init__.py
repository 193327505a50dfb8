"""Bit-cell benches"""
