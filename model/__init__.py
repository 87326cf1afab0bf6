"""DABIM behavioural model"""
