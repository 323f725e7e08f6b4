"""RLCG wires"""
