"""rimsar converter model"""
