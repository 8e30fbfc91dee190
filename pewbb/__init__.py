"""pewbaseband measurement code"""
