"""Numpy and scipy model of the macro"""
