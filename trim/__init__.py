"""Trim search of the Trafold ladder words"""
