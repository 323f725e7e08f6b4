"""Temperature study"""
