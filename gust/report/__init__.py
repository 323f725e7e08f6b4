"""Correlation report"""
