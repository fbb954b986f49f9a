"""Layout checks of the library's cells"""
