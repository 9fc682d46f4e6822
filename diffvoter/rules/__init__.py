"""The library's own layout rules"""
