"""SORBIT behavioural model"""
