"""Base"""
