"""Path correlation"""
