"""Design studies of the library"""
