"""Fintank loop model"""
